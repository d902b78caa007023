import numpy as np
import pytest

from model import blocks, pll_model


def sweeps(top=0.95, bottom=0.10, full=1.7e-3):
    volts = np.round(np.arange(0, 1.0001, 0.01), 2)
    up = np.clip((top - volts) / 0.1, 0, 1) * full
    dn = np.clip((volts - bottom) / 0.1, 0, 1) * full
    off = np.full_like(volts, 1e-7)
    return {"compliance_off": np.column_stack([volts, off]),
            "compliance_up": np.column_stack([volts, off + up]),
            "compliance_dn": np.column_stack([volts, off - dn])}


def test_compliance_limits_of_a_known_pump():
    low, high = pll_model.compliance(sweeps(), 1.0)
    assert high == pytest.approx(0.95, abs=0.011)
    assert low == pytest.approx(0.10, abs=0.011)


def test_compliance_limits_are_not_swapped():
    low, high = pll_model.compliance(sweeps(top=0.85, bottom=0.25), 1.0)
    assert high == pytest.approx(0.85, abs=0.011)
    assert low == pytest.approx(0.25, abs=0.011)


def test_compliance_with_no_pump_current_fails():
    values = sweeps(full=0.0)
    with pytest.raises(pll_model.ModelError):
        pll_model.compliance(values, 1.0)


def test_replica_oscillator_fit_and_check():
    icp = np.linspace(70e-6, 1.2e-3, 64)
    slope, offset = 2.0e-13, 5e-9

    def truth(code, wcode):
        return 1 / (slope / (icp[code] * (3 + wcode) / 3) + offset)

    cases = [(code, 0) for code in blocks.GMC_FIT_CODES] + list(blocks.GMC_CHECK_CODES)
    measured = {case: truth(*case) for case in cases}
    table, error = pll_model.zclk_table(icp, measured)
    assert error < 1e-9
    assert table[5] == pytest.approx(truth(5, 0), rel=1e-9)
    measured[blocks.GMC_CHECK_CODES[0]] *= 1.05
    _, error = pll_model.zclk_table(icp, measured)
    assert error == pytest.approx(0.05 / 1.05, rel=1e-3)


def filter_values(icp_step=1e-5):
    values = {}
    for code in range(64):
        tag = f"{code}_0"
        values.update({f"iup_{tag}": 7e-5 + icp_step * code, f"idn_{tag}": 7e-5 + icp_step * code,
                       f"gm_{tag}": 6e-6 + 4e-7 * code, f"agm_{tag}": 2 * (6e-6 + 4e-7 * code),
                       f"c1_{tag}": 4.4e-12, f"cx_{tag}": 4.68e-12})
    for code in blocks.WCODE_CHECK_CODES:
        values.update({f"iup_{code}_r1": values[f"iup_{code}_0"] / 4, f"idn_{code}_r1": values[f"idn_{code}_0"] / 4,
                       f"gm_{code}_r1": values[f"gm_{code}_0"] / 2})
    return values


def test_range_scales_interpolate_between_checked_codes():
    values = filter_values()
    low, high = blocks.WCODE_CHECK_CODES[0], blocks.WCODE_CHECK_CODES[1]
    values[f"iup_{high}_r1"] = values[f"iup_{high}_0"] * 0.27
    values[f"idn_{high}_r1"] = values[f"idn_{high}_0"] * 0.27
    scales = pll_model.range_scales(values)
    middle = (low + high) // 2
    share = (middle - low) / (high - low)
    assert scales["range_icp"][low] == pytest.approx(0.25)
    assert scales["range_icp"][middle] == pytest.approx(0.25 + 0.02 * share)
    assert scales["range_gm"][middle] == pytest.approx(0.5)


def test_range_gain_column_follows_the_measured_ratios():
    values = filter_values()
    for code in blocks.WCODE_CHECK_CODES:
        values[f"gm_{code}_r1"] = values[f"gm_{code}_0"] * 0.52
    tables = pll_model.pump_tables(values)
    gains = pll_model.gain_volts(tables)
    assert gains[1][30] == pytest.approx(gains[0][30] * 0.25 / 0.52)


@pytest.mark.parametrize("first", [True, False])
def test_range_error_takes_the_worst_code(first):
    values = filter_values()
    worse, better = (blocks.WCODE_CHECK_CODES[0], blocks.WCODE_CHECK_CODES[-1])
    if not first:
        worse, better = better, worse
    values[f"gm_{worse}_r1"] = values[f"gm_{worse}_0"] * 0.46
    values[f"gm_{better}_r1"] = values[f"gm_{better}_0"] * 0.51
    icp_error, gm_error = pll_model.range_error(pll_model.pump_tables(values))
    assert icp_error == pytest.approx(0.0, abs=1e-12)
    assert gm_error == pytest.approx(0.08)


def test_range_scales_without_range_figures_fail():
    values = filter_values()
    del values[f"gm_{blocks.WCODE_CHECK_CODES[2]}_r1"]
    with pytest.raises(pll_model.ModelError, match="range-1"):
        pll_model.range_scales(values)


def test_range_scales_with_the_bit_ignored_fail():
    values = filter_values()
    for code in blocks.WCODE_CHECK_CODES:
        for kind in ("iup", "idn", "gm"):
            values[f"{kind}_{code}_r1"] = values[f"{kind}_{code}_0"]
    with pytest.raises(pll_model.ModelError, match="planned"):
        pll_model.range_scales(values)


def test_pump_tables_and_gain():
    tables = pll_model.pump_tables(filter_values())
    assert tables["a"][10] == pytest.approx(2.0)
    assert tables["c2"][10] == pytest.approx(0.28e-12)
    gains = pll_model.gain_volts(tables)
    reff = 4.68e-12 / (4.4e-12 * 3 * tables["gm"][10])
    assert gains[0][10] == pytest.approx(tables["icp"][10] * reff)
    assert gains[1][10] == pytest.approx(gains[0][10] / 2)


def test_pump_current_falling_with_code_fails():
    with pytest.raises(pll_model.ModelError, match="rise"):
        pll_model.pump_tables(filter_values(icp_step=-1e-7))


def test_missing_harness_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(pll_model, "ROOT", tmp_path)
    with pytest.raises(pll_model.ModelError, match="harness"):
        pll_model.load_harness()


def synthetic_measurement():
    tables = pll_model.pump_tables(filter_values())
    oscillator = {"l": 0.9e-9, "c_fixed": 0.60e-12, "c_unit": 3.0e-15,
                  "c_var": [24e-15, 18e-15, 12e-15, 6e-15, 0.0, 0.0, 0.0]}
    parameters = {"preset_v_0": 0.55, "preset_v_1": 0.65, "preset_v_2": 0.75, "ref_hz": 200e6}
    return {"tables": tables, "oscillator": oscillator, "parameters": parameters}


@pytest.mark.parametrize("bandwidth", [3, 6, 9])
def test_stand_in_picks_nearest_gain_entry(bandwidth):
    measured = synthetic_measurement()
    codes = pll_model.stand_in_codes(measured, 20, 200e6, bandwidth)
    gains = pll_model.gain_volts(measured["tables"])[codes["range"]]
    wanted = 2 * np.pi * 32 * bandwidth * 1e6 / 200e6
    assert codes["range"] == (1 if bandwidth == 3 else 0)
    assert all(abs(gains[codes["vbcode"]] - wanted) <= abs(value - wanted) for value in gains)


def test_budget_terms_of_a_known_tuning_curve():
    measured = synthetic_measurement()
    codes = {"band": 20, "vbcode": 30, "wcode": 2, "range": 0}
    typical = pll_model.gain_volts(measured["tables"])
    shifted = [[value * 1.1 for value in row] for row in typical]
    terms = pll_model.budget(measured, codes, 0.65, 100e6, shifted)
    assert terms["gain_table"] == pytest.approx(1 / 1.1 - 1)
    assert terms["preset"] == pytest.approx(0.0, abs=1e-12)
    # the varactor here is flat above 0.70 V, so the chord is half of its lower slope
    from model import fit
    chord = (fit.frequency_at(measured["oscillator"], 20, 0.75) - fit.frequency_at(measured["oscillator"], 20, 0.55)) / 0.2
    assert terms["chord"] == pytest.approx(chord / 100e6 - 1)
    counts = chord * 0.2 / (32 * 4) * 51200e-8
    assert terms["count"] == pytest.approx(2 / counts)


def loop_measurement(c_var):
    measured = synthetic_measurement()
    measured["oscillator"] = {"l": 0.9e-9, "c_fixed": 0.52e-12, "c_unit": 2.3e-15, "c_var": c_var}
    measured["parameters"].update(r2_ohm=5e3, c3_f=0.15e-12, cvar_f=0.2e-12, cvctl_f=0.05e-12, div_delay_s=0.5e-9)
    return measured


def test_inverted_tuning_curve_gives_the_same_loop():
    rising = [0.080e-12, 0.055e-12, 0.036e-12, 0.022e-12, 0.012e-12, 0.005e-12, 0.0]
    normal = loop_measurement(rising)
    inverted = loop_measurement(list(reversed(rising)))
    band = pll_model.nearest_band(normal["oscillator"], 6.4e9)
    codes = {"band": band, "vbcode": 40, "wcode": 4, "range": 0}
    model, tune = pll_model.loop_at(normal, codes)
    turned, turned_tune = pll_model.loop_at(inverted, codes)
    assert turned_tune == pytest.approx(1.30 - tune, abs=1e-6)
    assert turned.kvco == pytest.approx(model.kvco, rel=1e-6)
    assert model.kvco > 0
    normal_terms = pll_model.budget(normal, codes, tune, model.kvco, pll_model.gain_volts(normal["tables"]))
    turned_terms = pll_model.budget(inverted, codes, turned_tune, turned.kvco,
                                    pll_model.gain_volts(inverted["tables"]))
    assert turned_terms["chord"] == pytest.approx(normal_terms["chord"], rel=1e-6)
    assert turned_terms["count"] == pytest.approx(normal_terms["count"], rel=1e-6)


def test_gain_ratio_scales_the_pump_current_alone():
    measured = loop_measurement([0.080e-12, 0.055e-12, 0.036e-12, 0.022e-12, 0.012e-12, 0.005e-12, 0.0])
    band = pll_model.nearest_band(measured["oscillator"], 6.4e9)
    codes = {"band": band, "vbcode": 40, "wcode": 4, "range": 0}
    static, tune = pll_model.loop_at(measured, codes)
    scaled, scaled_tune = pll_model.loop_at(measured, codes, gain_ratio=3.0)
    assert scaled.icp == pytest.approx(3.0 * static.icp, rel=1e-12)
    assert (scaled.kvco, scaled.gm, scaled_tune) == pytest.approx((static.kvco, static.gm, tune), rel=1e-12)


def test_evaluate_takes_the_near_lock_gain_and_keeps_the_static_loop_beside_it():
    measured = loop_measurement([0.080e-12, 0.055e-12, 0.036e-12, 0.022e-12, 0.012e-12, 0.005e-12, 0.0])
    measured["parameters"].update(preset_v_0=0.55, preset_v_2=0.75)
    band = pll_model.nearest_band(measured["oscillator"], 6.4e9)
    calibration = {bandwidth: {"band": band, "vbcode": 40, "wcode": 4, "range": 0, "kvco_mhz_per_v": 200.0}
                   for bandwidth in pll_model.BANDWIDTHS_MHZ}
    typical = pll_model.gain_volts(measured["tables"])
    static = pll_model.evaluate(measured, calibration, typical)
    gains = {bandwidth: {"ratio": 3.0, "gain": 1e-3, "static": 1e-3 / 3, "offset": 2e-12}
             for bandwidth in pll_model.BANDWIDTHS_MHZ}
    near = pll_model.evaluate(measured, calibration, typical, gains)
    for bandwidth in pll_model.BANDWIDTHS_MHZ:
        assert static[bandwidth]["gain"] is None
        assert near[bandwidth]["static_crossover"] == pytest.approx(static[bandwidth]["crossover"], rel=1e-9)
        assert near[bandwidth]["crossover"] > 1.5 * static[bandwidth]["crossover"]


def test_report_prints_the_near_lock_gain_beside_the_static_loop(capsys):
    measured = loop_measurement([0.080e-12, 0.055e-12, 0.036e-12, 0.022e-12, 0.012e-12, 0.005e-12, 0.0])
    band = pll_model.nearest_band(measured["oscillator"], 6.4e9)
    calibration = {bandwidth: {"band": band, "vbcode": 40, "wcode": 4, "range": 0, "kvco_mhz_per_v": 200.0}
                   for bandwidth in pll_model.BANDWIDTHS_MHZ}
    gains = {bandwidth: {"ratio": ratio, "gain": 1e-3, "static": 1e-3 / ratio, "offset": 2e-12}
             for bandwidth, ratio in zip(pll_model.BANDWIDTHS_MHZ, (1.5, 2.0, 0.8))}
    typical = pll_model.gain_volts(measured["tables"])
    pll_model.print_report(pll_model.evaluate(measured, calibration, typical, gains), "")
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["pump_gain_near_lock_error_pct"]) == pytest.approx(100.0)
    assert float(printed["pump_gain_ratio_9mhz"]) == pytest.approx(0.8)
    assert float(printed["pump_lock_offset_ps_6mhz"]) == pytest.approx(2.0)
    for name in ("pump_gain_ua_3mhz", "pump_static_ua_3mhz", "static_bw_mhz_6mhz", "static_pm_deg_9mhz",
                 "static_bw_error_pct", "static_pm_min_deg", "bw_error_pct", "pm_min_deg"):
        assert name in printed
