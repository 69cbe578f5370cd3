from ratehalfclock.draw.frame import frame


def fill(t, sites):
    return frame(t, f"rhc_fill_{sites}", sites, "CORE SPACER")
