import math
from numbers import Real

KIT_PREFIX = "sky130_fd_pr__"

# SKY130 MODEL RANGES (um)
# Every figure is the outer edge of the bins in sky130A/libs.tech/combined/continuous/models_fet.spice.
# The outermost bins end 1 % or less past the characterized size (lmax 20.2 and 0.908 um, wmax 1010 and
# 101 um), and we hold the characterized size so that no device sits in that margin.
NFET_G5V0D10V5_L_MIN = 0.5  # nhv_model bins
NFET_G5V0D10V5_L_MAX = 20.0
NFET_G5V0D10V5_W_MIN = 0.42
NFET_G5V0D10V5_W_MAX = 1000.0

PFET_G5V0D10V5_L_MIN = 0.5  # phv_model bins
PFET_G5V0D10V5_L_MAX = 20.0
PFET_G5V0D10V5_W_MIN = 0.42
PFET_G5V0D10V5_W_MAX = 1000.0

NFET_03V3_NVT_L_MIN = 0.5  # ntvnative_model bins
NFET_03V3_NVT_L_MAX = 0.9
NFET_03V3_NVT_W_MIN = 0.42
NFET_03V3_NVT_W_MAX = 100.0

KITS = {
    "sky130": {
        "nfet_g5v0d10v5": {
            "l": (NFET_G5V0D10V5_L_MIN, NFET_G5V0D10V5_L_MAX),
            "w": (NFET_G5V0D10V5_W_MIN, NFET_G5V0D10V5_W_MAX),
        },
        "pfet_g5v0d10v5": {
            "l": (PFET_G5V0D10V5_L_MIN, PFET_G5V0D10V5_L_MAX),
            "w": (PFET_G5V0D10V5_W_MIN, PFET_G5V0D10V5_W_MAX),
        },
        "nfet_03v3_nvt": {
            "l": (NFET_03V3_NVT_L_MIN, NFET_03V3_NVT_L_MAX),
            "w": (NFET_03V3_NVT_W_MIN, NFET_03V3_NVT_W_MAX),
        },
    },
}


class DeviceRangeError(ValueError):
    pass


class UnknownKitError(ValueError):
    pass


def check_device(kit, device, w, l):
    """Return the short device name, or raise when the kit has no model for this W and L.

    W and L are in um, and W is the width of one finger, because the kit bins on W/nf.
    """
    if kit not in KITS:
        raise UnknownKitError(f"no kit named {kit!r}; known: {', '.join(sorted(KITS))}")
    devices = KITS[kit]

    name = device.lower().removeprefix(KIT_PREFIX)
    if name not in devices:
        raise DeviceRangeError(
            f"no device named {device!r} in kit {kit}; known: {', '.join(sorted(devices))}")

    for symbol, value in (("W", w), ("L", l)):
        if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
            raise DeviceRangeError(f"{name}: {symbol} = {value!r} is not a number")
        low, high = devices[name][symbol.lower()]
        if not low <= value <= high:
            raise DeviceRangeError(
                f"{name}: {symbol} = {float(value):g} um is outside the model range {low:g} to {high:g} um")
    return name
