# ----------------------------------------------------------------------------
#  trim.py    gain trim rule shared by controller and benches
# ----------------------------------------------------------------------------

TARGET_DF    = 80e6
CODE_NOMINAL = 8
CODE_MIN     = 0
CODE_MAX     = 15
F_UNIT       = 3.2e9

# frequency difference of one trim unit over V_lo..V_hi at 3.2 GHz, typical
UNIT_DF      = 2.64e6


def code(df_nominal, f_mid, unit_df=UNIT_DF):
    """Trim code from the V_lo..V_hi difference measured at the nominal code.

    A unit's share of the difference grows with the cube of frequency, so the
    unit is scaled to the band's frequency at V_mid.
    """
    for name, value in (("df_nominal", df_nominal), ("f_mid", f_mid), ("unit_df", unit_df)):
        if value is None or value != value or not value > 0:
            raise ValueError("%s must be positive, got %r" % (name, value))
    unit = unit_df * (f_mid / F_UNIT) ** 3
    steps = round((TARGET_DF - df_nominal) / unit)
    return max(CODE_MIN, min(CODE_MAX, CODE_NOMINAL + steps))
