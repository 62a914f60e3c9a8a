import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent

# MIM.g of the kit's maximal deck, and the cmim PCell's largest value
MAX_AREA_UM2 = 5625.0
MAX_CAPACITANCE_PF = 8.0
AREA_FF_PER_UM2 = 1.5
PERIMETER_FF_PER_UM = 0.04
SCALE = {"u": 1.0, "n": 1e-3}


class NetlistError(ValueError):
    pass


def length_um(text):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([un])", text.strip().lower())
    if not match:
        raise NetlistError(f"unreadable length {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def mim_devices(text):
    """(instance, w in um, l in um) of every cap_cmim line of a SPICE text."""
    devices = []
    for line in text.splitlines():
        fields = line.split(";")[0].split()
        if "cap_cmim" not in fields:
            continue
        parameters = dict(field.split("=", 1) for field in fields if "=" in field)
        if "w" not in parameters or "l" not in parameters:
            raise NetlistError(f"cap_cmim without w and l: {line!r}")
        devices.append((fields[0], length_um(parameters["w"]), length_um(parameters["l"])))
    return devices


def violations(devices):
    found = []
    for name, width, length in devices:
        area = width * length
        capacitance = (AREA_FF_PER_UM2 * area + PERIMETER_FF_PER_UM * 2 * (width + length)) / 1e3
        if area > MAX_AREA_UM2 or capacitance > MAX_CAPACITANCE_PF:
            found.append(f"{name}: {area:.0f} um2, {capacitance:.2f} pF")
    return found


# CASES WITH A KNOWN ANSWER

def test_unit_just_inside_both_limits_passes():
    assert violations(mim_devices("XC1 a b cap_cmim w=75u l=71u")) == []


def test_unit_over_the_area_limit_fails():
    # 75.1 by 75 um is 5,632 um2, just over MIM.g, at 8.46 pF
    assert len(violations(mim_devices("XC1 a b cap_cmim w=75.1u l=75u"))) == 1


def test_unit_over_the_capacitance_limit_alone_fails():
    # 73 by 73 um is 5,329 um2, inside MIM.g, but 8.005 pF
    assert violations([("XC1", 72.0, 73.0)]) == []
    assert len(violations([("XC1", 73.0, 73.0)])) == 1


def test_old_hold_capacitor_fails():
    text = "XC1 vout vdd cap_cmim w=100u l=100u ; one 15 pF unit\nXC2 vout vdd cap_cmim w=50u l=100u\n"
    assert [entry.split(":")[0] for entry in violations(mim_devices(text))] == ["XC1"]


def test_nanometre_lengths_are_scaled():
    assert mim_devices("XC1 a b cap_cmim w=50000n l=100u") == [("XC1", 50.0, 100.0)]


@pytest.mark.parametrize("line", ["XC1 a b cap_cmim w=50 l=100u", "XC1 a b cap_cmim l=100u", "XC1 a b cap_cmim w=5Ou l=1u"])
def test_garbled_device_fails(line):
    with pytest.raises(NetlistError):
        mim_devices(line)


# THE PROJECT'S CIRCUITS

def test_every_cap_cmim_of_the_circuits_is_buildable():
    files = sorted((ROOT / "circuits").glob("*.spice"))
    devices = [device for path in files for device in mim_devices(path.read_text())]
    assert len(devices) >= 11
    assert violations(devices) == []
