import math
from pathlib import Path

import numpy as np
import pytest

from cupric_polar import measure, post

F0 = measure.F0
CASES = Path(__file__).resolve().parent / "cases"


def tone_record(amplitudes, periods=30, phase=0.0, points=200, frequency=F0):
    """A record with harmonics of known amplitude on rf_out, on an uneven time grid like a simulator's."""
    count = periods * points + 1
    jitter = np.random.default_rng(7).uniform(-0.3, 0.3, count)
    jitter[0] = jitter[-1] = 0
    time = (np.arange(count) + jitter) / (points * frequency)
    out = sum(amplitude * np.cos(2 * math.pi * (index + 1) * frequency * time + phase * (index == 0))
              for index, amplitude in enumerate(amplitudes))
    gate = 1.2 * (np.sin(2 * math.pi * frequency * time) > 0)
    return {
        "time": time, "v(rf_out)": out, "v(vdrain)": np.full(count, 1.0), "v(env_in)": np.full(count, 1.0),
        "i_feed": np.full(count, 20e-3),
        "v(drain)": 1.0 + 0.5 * (gate == 0), "v(x)": np.zeros(count), "v(gate)": gate,
        "v(vdd)": np.full(count, 1.2), "i(vvdd)": np.full(count, -2e-3),
        "v(vmod)": np.full(count, 1.8), "i(vvmod)": np.full(count, -0.5e-3),
        "v(mid)": out.copy(), "i_series": -20e-3 + 60e-3 * (gate == 0), "i_shunt": np.zeros(count),
    }


def test_pure_tone_of_known_power():
    figures = measure.pa_figures(tone_record([1.0], phase=0.3))
    assert figures["pout_dbm"] == pytest.approx(10.0, abs=0.01)
    assert figures["out_phase_deg"] == pytest.approx(math.degrees(0.3), abs=0.2)


def test_efficiency_and_supply_power():
    figures = measure.pa_figures(tone_record([1.0]))
    assert figures["drain_mw"] == pytest.approx(20.0, rel=1e-6)
    assert figures["drain_eff_pct"] == pytest.approx(50.0, abs=0.1)
    assert figures["vdd_mw"] == pytest.approx(2.4, rel=1e-6)
    assert figures["drv_opamp_mw"] == pytest.approx(2.4 + 0.9, rel=1e-6)
    assert figures["hv_vds_on_v"] == pytest.approx(1.0, abs=1e-6)
    assert figures["switch_peak_ma"] == pytest.approx(40.0, rel=1e-6)
    assert figures["drain_peak_v"] == pytest.approx(1.5, rel=1e-6)
    assert figures["gate_peak_v"] == pytest.approx(1.2, rel=1e-6)


def test_low_range_efficiency_counts_the_driver_rail():
    figures = post.pa_low(tone_record([1.0]), F0)
    assert figures["eff_pct"] == pytest.approx(100 * 10 / (20 + 2.4), abs=0.05)


def network_record(periods=30, points=200):
    """A linear class E output network in steady state, built from phasors at f0 and 2 f0.

    Returns the record and each loss term in W, worked out from the element values alone.
    """
    count = periods * points + 1
    jitter = np.random.default_rng(11).uniform(-0.3, 0.3, count)
    jitter[0] = jitter[-1] = 0
    time = (np.arange(count) + jitter) / (points * F0)
    idc, r_feed, vdc = 30e-3, 0.8, 1.0
    r_series, r_shunt, r_c0 = 0.3, 1.2, 0.05
    wave = {name: np.zeros(count) for name in ("v(rf_out)", "v(mid)", "v(drain)", "i_feed", "i_series", "i_shunt")}
    expected = dict.fromkeys(("lf", "ls", "lo", "load_f0", "load_harm", "rest"), 0.0)

    for harmonic, vout in ((1, 1.0 * np.exp(0.4j)), (2, 0.15)):
        z_shunt = r_shunt + 1j * harmonic * 76.0
        z_series = r_series + 1j * harmonic * 3.7
        z_c0 = r_c0 - 1j * 24.7 / harmonic
        z_feed = r_feed + 1j * harmonic * 29.4
        shunt = vout / z_shunt
        series = shunt + vout / 50
        mid = vout + z_series * series
        drain = mid + z_c0 * series
        feed = -drain / z_feed  # vdrain carries no ripple
        for name, phasor in (("v(rf_out)", vout), ("v(mid)", mid), ("v(drain)", drain),
                             ("i_feed", feed), ("i_series", series), ("i_shunt", shunt)):
            wave[name] += np.real(phasor * np.exp(2j * math.pi * harmonic * F0 * time))
        expected["lf"] += r_feed * abs(feed) ** 2 / 2
        expected["ls"] += r_series * abs(series) ** 2 / 2
        expected["lo"] += r_shunt * abs(shunt) ** 2 / 2
        expected["load_f0" if harmonic == 1 else "load_harm"] += abs(vout) ** 2 / 100
        expected["rest"] += r_c0 * abs(series) ** 2 / 2

    wave["v(drain)"] += vdc
    wave["i_feed"] += idc
    expected["lf"] += r_feed * idc ** 2
    vdrain = vdc + r_feed * idc
    expected["core"] = vdrain * idc - sum(expected.values())

    x = 0.2 + 0.1 * np.cos(2 * math.pi * F0 * time)
    gate = 1.2 * (np.sin(2 * math.pi * F0 * time) > 0)
    record = dict(wave, time=time, **{
        "v(vdrain)": np.full(count, vdrain), "v(x)": x, "v(gate)": gate,
        "v(vdd)": np.full(count, 1.2), "i(vvdd)": np.full(count, -2e-3),
        "v(vmod)": np.full(count, 1.8), "i(vvmod)": np.full(count, -0.5e-3)})
    return record, expected


def test_losses_of_a_known_network():
    record, expected = network_record()
    window = measure.Window(record["time"], 20)
    terms = measure.losses(window, record)
    for name in ("core", "lf", "ls", "lo", "load_f0", "load_harm", "rest"):
        assert terms[name] == pytest.approx(expected[name], rel=1e-2, abs=5e-6), name
    assert sum(terms.values()) == pytest.approx(
        window.mean(record["v(vdrain)"] * record["i_feed"]), rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_drain_power_leaves_the_carrier_ripple_out(sign):
    record = tone_record([1.0])
    time = record["time"]
    carrier = np.cos(2 * math.pi * F0 * time + 0.7)
    # 50 mV and 8 mA of carrier on the drain supply and the feed current, in phase or in antiphase
    record["v(vdrain)"] = 1.0 + 0.05 * carrier
    record["i_feed"] = 20e-3 + sign * 8e-3 * carrier
    figures = measure.pa_figures(record)
    assert figures["drain_mw"] == pytest.approx(20.0, rel=1e-4)
    assert figures["drain_eff_pct"] == pytest.approx(50.0, abs=0.01)
    assert figures["ripple_mw"] == pytest.approx(-sign * 0.05 * 8e-3 / 2 * 1e3, rel=1e-3)
    terms = ("core", "lf", "ls", "lo", "load_f0", "load_harm", "ripple", "rest")
    assert sum(figures[f"{name}_mw"] for name in terms) == pytest.approx(figures["drain_mw"], rel=1e-9)


@pytest.mark.parametrize("name", ["v(mid)", "i_series", "i_shunt"])
def test_losses_need_the_load_branch(name):
    record, _ = network_record()
    del record[name]
    with pytest.raises(measure.RecordError):
        measure.pa_figures(record)


@pytest.mark.parametrize("rise, fall", [(100e-12, 60e-12), (60e-12, 100e-12)])
def test_gate_edges_and_drain_at_turn_on(rise, fall):
    record = tone_record([1.0])
    time = record["time"]
    period = 1 / F0
    phase = np.mod(time - 50e-12, period)
    high = period / 2
    record["v(gate)"] = 1.1 * np.interp(phase, [0, rise, high, high + fall, period], [0, 1, 1, 0, 0])
    record["v(drain)"] = 1.0 + 0.5 * np.cos(2 * math.pi * F0 * time)
    figures = measure.pa_figures(record)
    assert figures["gate_rise_ps"] == pytest.approx(0.8e12 * rise, abs=1)
    assert figures["gate_fall_ps"] == pytest.approx(0.8e12 * fall, abs=1)
    assert figures["drain_turn_on_v"] == pytest.approx(1 + 0.5 * math.cos(2 * math.pi * F0 * (50e-12 + rise / 2)), abs=5e-3)


def test_flat_gate_fails():
    record = tone_record([1.0])
    record["v(gate)"] = np.full(len(record["time"]), 1.1)
    with pytest.raises(measure.RecordError):
        measure.pa_figures(record)


@pytest.mark.parametrize("second, third", [(0.1, 0.05), (0.05, 0.1)])
def test_harmonics_in_both_orders(second, third):
    figures = measure.pa_figures(tone_record([1.0, second, third]))
    assert figures["harm2_dbc"] == pytest.approx(20 * math.log10(second), abs=0.05)
    assert figures["harm3_dbc"] == pytest.approx(20 * math.log10(third), abs=0.05)
    assert figures["pout_dbm"] == pytest.approx(10.0, abs=0.01)


@pytest.mark.parametrize("first, last, expected", [(0.2, 1.0, 13.979), (1.0, 0.2, -13.979)])
def test_envelope_step_in_both_orders(first, last, expected):
    time = np.linspace(0, 260e-9, 260 * 60)
    amplitude = np.where(time < post.STEP_AT, first, last)
    out = amplitude * np.cos(2 * math.pi * F0 * time)
    figures = post.env_step({"time": time, "v(rf_out)": out, "v(vdrain)": amplitude})
    assert figures["restored_db"] == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("offset", [0.016, -0.016])
def test_drain_supply_ripple_and_error(offset):
    record = tone_record([1.0])
    time = record["time"]
    # carrier ripple, a second harmonic that must not count, and an envelope that moves with the drain
    envelope = 0.6 + 0.05 * np.sin(2 * math.pi * 20e6 * time)
    record["v(env_in)"] = envelope + 0.002 * np.cos(2 * math.pi * F0 * time)
    record["v(vdrain)"] = (envelope + offset + 0.12 * np.cos(2 * math.pi * F0 * time + 1.1)
                           + 0.05 * np.cos(4 * math.pi * F0 * time))
    record["i_feed"] = record["v(vdrain)"] / 35.0
    figures = measure.pa_figures(record)
    assert figures["vdrain_ripple_mv"] == pytest.approx(120.0, abs=0.5)
    assert figures["vdrain_error_mv"] == pytest.approx(1e3 * offset, abs=0.3)


def test_missing_envelope_column_fails():
    record = tone_record([1.0])
    del record["v(env_in)"]
    with pytest.raises(measure.RecordError):
        measure.pa_figures(record)


def test_truncated_record_fails():
    record = tone_record([1.0], periods=12)
    with pytest.raises(measure.RecordError):
        measure.pa_figures(record, periods=20)


def test_missing_column_fails():
    record = tone_record([1.0])
    del record["i_feed"]
    with pytest.raises(measure.RecordError):
        measure.pa_figures(record)


def test_no_drain_power_fails():
    record = tone_record([1.0])
    record["i_feed"] = -record["i_feed"]
    with pytest.raises(measure.RecordError):
        measure.pa_figures(record)


@pytest.mark.parametrize("name", ["garbled.dat", "ragged.dat", "absent.dat"])
def test_bad_files_fail(name):
    with pytest.raises(measure.RecordError):
        measure.read_wrdata(CASES / name)


def test_wrdata_round_trip(tmp_path):
    path = tmp_path / "pa_high.dat"
    write_record(path, tone_record([1.0]))
    figures = measure.pa_figures(measure.read_wrdata(path))
    assert figures["pout_dbm"] == pytest.approx(10.0, abs=0.01)


def test_cpu_time_must_be_reported():
    assert measure.cpu_seconds("Total analysis time (seconds) = 1.5\nTotal analysis time (seconds) = 2.25\n") == 2.25
    with pytest.raises(measure.RecordError):
        measure.cpu_seconds("no analysis ran")


def write_record(path, record):
    names = list(record)
    table = np.column_stack([record[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in table) + "\n")


def test_post_prints_figures_and_cpu_time(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "pa_high.dat", tone_record([1.0]))
    (tmp_path / "run.log").write_text("carrier_hz = 1.950000e+09\nTotal analysis time (seconds) = 12.5\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.main(["post.py", "pa_high"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["pout_dbm"]) == pytest.approx(10.0, abs=0.01)
    assert float(printed["cpu_s"]) == 12.5


def test_post_of_a_deck_without_record_gives_cpu_time(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 3\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.main(["post.py", "limiter"])
    assert capsys.readouterr().out.strip() == "cpu_s = 3"


@pytest.mark.parametrize("periods, log", [(12, "carrier_hz = 1.950000e+09\nTotal analysis time (seconds) = 1\n"),
                                          (30, "carrier_hz = 1.950000e+09\n")])
def test_post_fails_on_a_short_record_or_a_silent_log(tmp_path, monkeypatch, periods, log):
    write_record(tmp_path / "pa_low.dat", tone_record([1.0], periods=periods))
    (tmp_path / "run.log").write_text(log)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        post.main(["post.py", "pa_low"])
    assert stop.value.code not in (0, None)


# CARRIER AS A BENCH PARAMETER

BAND_III_CENTRE = 1747.5e6


def band_record():
    """1747.5 MHz: 0.9 V on rf_out with 90 mV and 30 mV at 2 f0 and 3 f0, 15 mV of carrier on a
    0.98 V drain supply and 6 mA of carrier on a 17.5 mA feed current, in phase."""
    record = tone_record([0.9, 0.09, 0.03], phase=0.25, frequency=BAND_III_CENTRE)
    carrier = np.cos(2 * math.pi * BAND_III_CENTRE * record["time"] + 1.0)
    record["v(vdrain)"] = 0.98 + 0.015 * carrier
    record["v(env_in)"] = np.full(len(carrier), 0.98)
    record["i_feed"] = 17.5e-3 + 6e-3 * carrier
    return record


def test_known_power_at_band_iii_centre():
    # by hand: 0.9^2 / (2 * 50) = 8.1 mW = 9.0849 dBm; 0.98 V * 17.5 mA = 17.15 mW; 8.1 / 17.15 = 47.230 %;
    # 20 log10(0.1) = -20 dBc and 20 log10(1/30) = -29.542 dBc; the ripple term is -15 mV * 6 mA / 2
    figures = measure.pa_figures(band_record(), frequency=BAND_III_CENTRE)
    assert figures["pout_dbm"] == pytest.approx(9.0849, abs=0.005)
    assert figures["out_phase_deg"] == pytest.approx(14.324, abs=0.2)
    assert figures["drain_mw"] == pytest.approx(17.15, rel=1e-4)
    assert figures["drain_eff_pct"] == pytest.approx(47.230, abs=0.03)
    assert figures["harm2_dbc"] == pytest.approx(-20.0, abs=0.05)
    assert figures["harm3_dbc"] == pytest.approx(-29.542, abs=0.05)
    assert figures["vdrain_ripple_mv"] == pytest.approx(15.0, abs=0.05)
    assert figures["ripple_mw"] == pytest.approx(-0.045, rel=1e-3)
    assert figures["vdrain_error_mv"] == pytest.approx(0.0, abs=0.01)


def test_band_iii_record_read_at_band_i_is_wrong():
    figures = measure.pa_figures(band_record())
    assert abs(figures["pout_dbm"] - 9.0849) > 1


def test_window_spans_whole_periods_of_the_carrier():
    window = measure.Window(band_record()["time"], 20, BAND_III_CENTRE)
    assert window.stop - window.start == pytest.approx(20 / 1747.5e6, rel=1e-12)


def test_post_measures_at_the_carrier_that_the_deck_printed(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "pa_low.dat", band_record())
    (tmp_path / "run.log").write_text("carrier_hz = 1.747500e+09\nTotal analysis time (seconds) = 40\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.main(["post.py", "pa_low"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["pout_dbm"]) == pytest.approx(9.0849, abs=0.005)
    # 8.1 mW over 17.15 mW of drain and 2.4 mW of driver rail
    assert float(printed["eff_pct"]) == pytest.approx(41.432, abs=0.03)
    assert "carrier_hz" not in printed


@pytest.mark.parametrize("bench", ["pa_high", "pa_low"])
@pytest.mark.parametrize("log", ["", "carrier_hz = fast\n", "carrier_hz = 1.7475e9\ncarrier_hz = 1.95e9\n",
                                 "carrier_hz = 0\n"])
def test_post_fails_without_one_carrier(tmp_path, monkeypatch, bench, log):
    write_record(tmp_path / f"{bench}.dat", band_record())
    (tmp_path / "run.log").write_text(log + "Total analysis time (seconds) = 40\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        post.main(["post.py", bench])
    assert stop.value.code not in (0, None)


def test_carrier_printed_twice_alike_is_one_carrier():
    assert measure.carrier_hz("carrier_hz = 1.747500e+09\nx\ncarrier_hz = 1.7475e9\n") == 1.7475e9


@pytest.mark.parametrize("deck", ["pa_high", "pa_low"])
def test_decks_take_the_carrier_from_their_parameter(deck):
    text = (Path(__file__).resolve().parent.parent / "benches" / f"{deck}.sp").read_text()
    assert "carrier=1.95e9" in text.split("\n")[1]
    sources = [line for line in text.split("\n") if line.startswith("vcarrier")]
    assert sources == ["vcarrier carrier_s 0 sin(0 0.6325 {carrier})"]
    assert ".csparam carrier_hz={carrier}" in text
    assert "print carrier_hz" in text
