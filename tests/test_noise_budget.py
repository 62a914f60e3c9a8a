import numpy as np
import pytest

from measure.noise_budget import (BOLTZMANN, NoiseError, density_at, group_densities, integrated_rms,
                                  refresh_output)
from measure.raw import Plot

FREQUENCY = np.logspace(2, 7, 101)


def plot_of(columns):
    names = [name for name, _ in columns]
    data = np.column_stack([values for _, values in columns])
    return Plot("noise1", names, data)


def synthetic_plot(reference=2e-12, mirror=1e-12, flicker_corner=1e4, garble=1.0, resistor=0.5e-12):
    # densities in V/sqrt(Hz), as ngspice writes them; the device totals repeat one of their parts
    ref_white = np.full_like(FREQUENCY, reference)
    ref_flicker = reference * np.sqrt(flicker_corner / FREQUENCY)
    mirror_white = np.full_like(FREQUENCY, mirror)
    resistor_white = np.full_like(FREQUENCY, resistor)
    total = np.sqrt(ref_white ** 2 + ref_flicker ** 2 + mirror_white ** 2 + 2 * resistor_white ** 2) * garble
    return plot_of([
        ("frequency", FREQUENCY),
        ("onoise_spectrum", total),
        ("onoise_n.xdut.xref.xm1.nsg13_lv_nmos", ref_white),
        ("onoise_n.xdut.xref.xm1.nsg13_lv_nmos_idid", ref_white),
        ("onoise_n.xdut.xref.xm1.nsg13_lv_nmos_flicker", np.zeros_like(FREQUENCY)),
        ("onoise_n.xdut.xref.xm1.nsg13_lv_nmos_flicker", ref_flicker),
        ("onoise_n.xdut.xmirrors.xa0.nsg13_lv_nmos", mirror_white),
        ("onoise_n.xdut.xmirrors.xa0.nsg13_lv_nmos_idid", mirror_white),
        ("onoise_r.xdut.xfilter.xc1.r1", resistor_white),
        ("onoise_r.xdut.xfilter.xc1.r1_thermal", resistor_white),
        ("onoise_rtrim0", resistor_white),
        ("onoise_rtrim0_thermal", resistor_white),
    ])


def test_groups_add_parts_and_drop_device_totals():
    groups = {"reference": "xdut.xref.", "mirrors": "xdut.xmirrors.", "filter": "xdut.xfilter."}
    frequency, total, densities = group_densities(synthetic_plot(), groups)
    at = np.searchsorted(frequency, 1e4)
    assert densities["reference"][at] == pytest.approx(2 * (2e-12) ** 2, rel=1e-6)
    assert densities["mirrors"][at] == pytest.approx((1e-12) ** 2, rel=1e-6)
    assert densities["filter"][at] == pytest.approx((0.5e-12) ** 2, rel=1e-6)
    assert densities["other"][at] == pytest.approx((0.5e-12) ** 2, rel=1e-6)


def test_groups_in_either_order():
    one = group_densities(synthetic_plot(), {"a": "xdut.xref.", "b": "xdut.xmirrors."})[2]
    two = group_densities(synthetic_plot(), {"b": "xdut.xmirrors.", "a": "xdut.xref."})[2]
    assert np.allclose(one["a"], two["a"]) and np.allclose(one["b"], two["b"])


def test_parts_that_miss_the_total_fail():
    with pytest.raises(NoiseError):
        group_densities(synthetic_plot(garble=1.2), {"reference": "xdut.xref."})


def test_plot_without_contributions_fails():
    plot = plot_of([("frequency", FREQUENCY), ("onoise_spectrum", np.ones_like(FREQUENCY))])
    with pytest.raises(NoiseError):
        group_densities(plot, {"reference": "xdut.xref."})


def test_white_noise_integral():
    density = np.full_like(FREQUENCY, 1e-24)
    assert integrated_rms(FREQUENCY, density, 1e3, 1e6) == pytest.approx(np.sqrt(1e-24 * 999e3), rel=0.005)


def test_flicker_noise_integral():
    density = 1e-20 / FREQUENCY
    assert integrated_rms(FREQUENCY, density, 1e3, 1e6) == pytest.approx(np.sqrt(1e-20 * np.log(1e3)), rel=0.005)


def test_density_outside_the_sweep_fails():
    with pytest.raises(NoiseError):
        density_at(FREQUENCY, np.ones_like(FREQUENCY), [1e8])


def test_refresh_output_of_a_white_reference():
    gate = np.full_like(FREQUENCY, 1e-14)
    hold = gate / (1 + (FREQUENCY / 8.8e3) ** 2)
    out = hold * (80e-6) ** 2
    fold = {k: 0.5 for k in (1, -1, 2, -2)}
    total, parts = refresh_output(FREQUENCY, np.zeros_like(FREQUENCY), out, hold, gate, fold, 1.1e3, 1.0,
                                  2.4e6, 27.0, 1e6)
    at = np.searchsorted(FREQUENCY, 1e3)
    pole = 1 / (1 + (FREQUENCY[at] / 1.1e3) ** 2)
    # baseband plus four sidebands at half weight: three times the white density, behind the pole
    assert parts["reference"][at] == pytest.approx((80e-6) ** 2 * 1e-14 * 3 * pole, rel=1e-3)
    filter_density = 4 * BOLTZMANN * 300.15 * 2.4e6 * pole * (80e-6) ** 2
    assert parts["filter"][at] == pytest.approx(filter_density, rel=1e-3)
    assert total[at] == pytest.approx(parts["reference"][at] + parts["filter"][at], rel=1e-9)


def test_refresh_output_refuses_a_missing_fold():
    gate = np.full_like(FREQUENCY, 1e-14)
    with pytest.raises(NoiseError):
        refresh_output(FREQUENCY, gate, gate, gate, gate, {}, 1.1e3, 1.0, 2.4e6, 27.0, 1e6)
