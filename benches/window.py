# ----------------------------------------------------------------------------
#  window.py    control window and reference instances of the decks
# ----------------------------------------------------------------------------

# The lf ladder hangs on the quiet rail, so the window holds its 1.71 V
# values at every supply.
V_LO  = 0.4275
V_MID = 0.8075
V_HI  = 1.1875
V_ICP = 0.200

LEVELS = (("lo", V_LO), ("mid", V_MID), ("hi", V_HI))


def references(en="en", supply="vdd", suffix="", rail=None):
    """bias and qref as in the top: ib_reg, ib_cp, ib_cml, ib_buf, vq and ibase.

    suffix names a second, separate copy of every net. rail renames qref's
    output, so that a deck can join it to vq through a source of its own.
    """
    names = {key: key + suffix for key in ("ib_ref", "ib_cml", "ib_buf", "ib_reg", "ib_cp",
                                           "vq", "ibase")}
    if rail is not None:
        names["vq"] = rail
    return ("xbias{s} {vdd} 0 {en} {ib_ref} {ib_cml} {ib_buf} {ib_reg} {ib_cp} bias\n"
            "xqref{s} {vdd} 0 {en} {ib_ref} {vq} {ibase} qref\n"
            .format(s=suffix, vdd=supply, en=en, **names))
