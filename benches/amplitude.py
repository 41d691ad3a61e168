def preset(ctx, band, code, vctrl):
    raise NotImplementedError
def hold(instance, vint):
    return "* hold %s %g\n" % (instance, vint)
def balance(instance, lock):
    return ""
