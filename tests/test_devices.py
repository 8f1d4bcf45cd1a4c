import os
import re
from pathlib import Path

import pytest

from zamtranslinear import devices
from zamtranslinear.devices import DeviceRangeError, UnknownKitError, check_device

# device: (L min, L max, W min, W max), W per finger, all in um
RANGES = {
    "nfet_g5v0d10v5": (0.5, 20, 0.42, 1000),
    "pfet_g5v0d10v5": (0.5, 20, 0.42, 1000),
    "nfet_03v3_nvt": (0.5, 0.9, 0.42, 100),
}
MODEL_FILE = "sky130A/libs.tech/combined/continuous/models_fet.spice"


def test_returns_short_name():
    assert check_device("sky130", "nfet_g5v0d10v5", 17.5, 2) == "nfet_g5v0d10v5"
    assert check_device("sky130", "sky130_fd_pr__pfet_g5v0d10v5", 10, 2) == "pfet_g5v0d10v5"
    assert check_device("sky130", "sky130_fd_pr__nfet_03v3_nvt", 10, 0.9) == "nfet_03v3_nvt"


def test_native_at_one_micron_fails():
    with pytest.raises(DeviceRangeError) as error:
        check_device("sky130", "nfet_03v3_nvt", 10, 1)
    assert str(error.value) == "nfet_03v3_nvt: L = 1 um is outside the model range 0.5 to 0.9 um"


@pytest.mark.parametrize("device", RANGES)
def test_limits_pass(device):
    l_min, l_max, w_min, w_max = RANGES[device]
    for w, l in ((w_min, l_min), (w_max, l_max), (w_min, l_max), (w_max, l_min)):
        assert check_device("sky130", device, w, l) == device


@pytest.mark.parametrize("device", RANGES)
@pytest.mark.parametrize("side", ["l_low", "l_high", "w_low", "w_high"])
def test_just_past_each_limit_fails(device, side):
    l_min, l_max, w_min, w_max = RANGES[device]
    w, l = {
        "l_low": (10, l_min - 0.01),
        "l_high": (10, l_max + 0.01),
        "w_low": (w_min - 0.01, l_min),
        "w_high": (w_max + 0.01, l_min),
    }[side]
    with pytest.raises(DeviceRangeError, match=f"^{device}: {side[0].upper()} = .* is outside the model range"):
        check_device("sky130", device, w, l)


def test_nfet_length_examples():
    for l in (0.49, 20.01):
        with pytest.raises(DeviceRangeError):
            check_device("sky130", "nfet_g5v0d10v5", 10, l)


def test_unknown_kit():
    with pytest.raises(UnknownKitError) as error:
        check_device("nokit", "nfet_g5v0d10v5", 10, 2)
    assert str(error.value) == "no kit named 'nokit'; known: sky130"


@pytest.mark.parametrize("device", ["nfet_01v8", "sky130_fd_pr__", "", "nfet_g5v0d10v5_x"])
def test_unknown_device(device):
    with pytest.raises(DeviceRangeError, match="no device named"):
        check_device("sky130", device, 10, 2)


@pytest.mark.parametrize("w, l", [(float("nan"), 2), (10, float("inf")), ("10", 2), (10, None)])
def test_not_a_number(w, l):
    with pytest.raises(DeviceRangeError, match="is not a number"):
        check_device("sky130", "nfet_g5v0d10v5", w, l)


# KIT CROSS-CHECK

def bin_edges(text, subckt):
    body = re.search(rf"^\.subckt\s+{subckt}\s.*?^\.ends", text, re.MULTILINE | re.DOTALL).group(0)
    edges = {key: [] for key in ("lmin", "lmax", "wmin", "wmax")}
    for key, value in re.findall(r"\b(lmin|lmax|wmin|wmax)\s*=\s*([0-9.eE+-]+)", body):
        edges[key].append(float(value) * 1e6)
    return min(edges["lmin"]), max(edges["lmax"]), min(edges["wmin"]), max(edges["wmax"])


@pytest.mark.parametrize("device", RANGES)
def test_table_matches_kit_bins(device):
    assert "PDK_ROOT" in os.environ, "PDK_ROOT is not set"
    text = (Path(os.environ["PDK_ROOT"]) / MODEL_FILE).read_text()
    l_min, l_max, w_min, w_max = bin_edges(text, devices.KIT_PREFIX + device)
    table = devices.KITS["sky130"][device]
    assert table["l"][0] == pytest.approx(l_min)
    assert table["w"][0] == pytest.approx(w_min)

    # the outermost bins reach at most 1 % past the characterized size
    assert table["l"][1] <= l_max <= 1.01 * table["l"][1] + 1e-9
    assert table["w"][1] <= w_max <= 1.01 * table["w"][1] + 1e-9
    assert RANGES[device] == (*table["l"], *table["w"])
