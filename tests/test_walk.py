import numpy as np
import pytest

from rietra import session, walk
from rietra.transient import WaveformError

STOP_S = walk.STOP_S
CARRIER_V = 0.08
BLOCKER_V = 0.8
LOW_PRODUCT_HZ, HIGH_PRODUCT_HZ = walk.PRODUCTS_HZ

# signed step error of each walked code in dB, positive where the state is too deep
CARRIER_DB = {1: 0.0, 2: 0.05, 4: -0.2, 8: 0.0, 16: 0.3, 15: 0.0, 31: -0.1}
# the blocker's own steps, deliberately unlike the carrier's
BLOCKER_DB = {1: -0.3, 2: 0.0, 4: 0.4, 8: -0.6, 16: 0.0, 15: 0.2, 31: 0.5}
# small-signal S21 of the walked states: 3.5 dB of reference loss and the nominal steps, at some phase
SMALL_S21 = np.array([10 ** (-(3.5 + 0.5 * code) / 20) * np.exp(-1j * (0.3 + 0.01 * code)) for code in walk.WALK])


def write_sweep(path, s21_centre):
    """A wrdata file of the four S-parameters over the band, with the given S21 at every point."""
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = []
    for frequency in session.BAND.frequencies_hz():
        values = (0.05 + 0.01j, s21_centre, s21_centre, 0.04 - 0.02j)
        rows.append(" ".join(f"{frequency:.9e} {value.real:.9e} {value.imag:.9e}" for value in values))
    path.write_text("\n".join(rows) + "\n")
    return path


def uneven_time(seed=3, stop_s=STOP_S):
    """Time points as a transient run takes them: steps of 5 to 20 ps."""
    steps = np.random.default_rng(seed).uniform(5e-12, 20e-12, int(stop_s / 9e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop_s], stop_s)


def peaks(reference_v, planted):
    return np.array([reference_v * 10 ** (-(0.5 * code + planted.get(code, 0.0)) / 20) for code in walk.WALK])


def synthetic_output(time, carrier=None, blocker=None, drift_slot=None, drift_db=0.0, mode=walk.DIRECT):
    """Both tones per slot at their own peaks and phases, with third-order products, harmonics, a DC ramp,
    a larger swing before the window that must not count, and optionally a carrier drifting across one window."""
    carrier = peaks(CARRIER_V, CARRIER_DB) if carrier is None else carrier
    blocker = peaks(BLOCKER_V, BLOCKER_DB) if blocker is None else blocker
    voltage = np.zeros_like(time)
    for slot in range(len(walk.WALK)):
        change = walk.LEAD_S + slot * mode.slot_s
        inside = (time >= (change if slot else 0.0)) & (time < change + mode.slot_s)
        t = time[inside]
        since = t - change
        c, b = carrier[slot], blocker[slot]
        if slot == drift_slot:
            c = c * 10 ** (drift_db / 20 * (since - mode.settle_s) / walk.WINDOW_S)
        voltage[inside] = (c * np.sin(2 * np.pi * walk.CARRIER_HZ * t + 0.7 * slot)
                           + b * np.sin(2 * np.pi * walk.BLOCKER_HZ * t - 1.1 * slot)
                           + 0.01 * b * np.sin(2 * np.pi * LOW_PRODUCT_HZ * t + 0.3)
                           + 0.002 * b * np.sin(2 * np.pi * HIGH_PRODUCT_HZ * t)
                           + 0.05 * c * np.sin(2 * np.pi * 3 * walk.CARRIER_HZ * t)
                           + 0.02 * b * np.sin(2 * np.pi * 2 * walk.BLOCKER_HZ * t)
                           + 2e-3 + 1e-3 * since / mode.slot_s)
        early = since < 0.8 * mode.settle_s
        voltage[np.flatnonzero(inside)[early]] *= 1.5
    voltage[-1] = voltage[-2]
    return voltage


def synthetic_pins(time, supply=1.2, codes=walk.WALK, delay_s=80e-12, edge_s=100e-12, mode=walk.DIRECT):
    """D pins (bit 0 first): code 0 at the operating point, the reset code, then each code delay_s after its latch,
    with straight edges."""
    starts = [walk.RESET_S[0], *walk.latches(codes, slot_s=mode.slot_s)]
    levels = np.zeros((walk.BITS, time.size))
    for bit in range(walk.BITS):
        for start, code in zip(starts, [walk.RESET_CODE, *codes]):
            target = supply * ((code >> bit) & 1)
            levels[bit] += np.clip((time - start - delay_s) / edge_s, 0, 1) * (target - levels[bit])
    return levels


def write_waveform(path, time, voltage, pins=None):
    pins = synthetic_pins(time) if pins is None else pins
    rows = "".join(" " + " ".join(f"{value:.12e}" for value in row) + " \n"
                   for row in np.column_stack([time, voltage, *pins]))
    path.write_text(" time v(rfo) " + " ".join(walk.PINS) + " \n" + rows)
    return path


@pytest.fixture(scope="module")
def record():
    time = uneven_time()
    return time, synthetic_output(time)


def test_sources_offer_their_powers():
    assert walk.source_peak_v(-10.0) == pytest.approx(0.2)
    assert walk.source_peak_v(10.0) == pytest.approx(2.0)
    assert walk.output_dbm(0.1) == pytest.approx(-10.0)


def test_window_holds_five_beats_of_every_tone():
    assert walk.WINDOW_S == pytest.approx(100e-9)
    for frequency in walk.TONES_HZ:
        assert walk.WINDOW_S * frequency == pytest.approx(round(walk.WINDOW_S * frequency), abs=1e-6)
    assert sorted(walk.PRODUCTS_HZ) == pytest.approx([2.35e9, 2.50e9])


def test_windows_start_after_each_code_change():
    assert walk.LEAD_S == pytest.approx(60e-9)
    for slot, (start, stop) in enumerate(walk.windows()):
        assert start == pytest.approx(walk.LEAD_S + slot * walk.SLOT_S + 20e-9)
        assert stop == pytest.approx(start + 100e-9)
        assert stop < walk.LEAD_S + (slot + 1) * walk.SLOT_S
    assert stop < walk.STOP_S


def test_window_must_fit_its_slot():
    with pytest.raises(ValueError, match="do not fit"):
        walk.windows(slot_s=110e-9)


@pytest.mark.parametrize("window_s", [99e-9, 100.2e-9])
def test_window_of_no_whole_number_of_periods_fails(window_s, record):
    with pytest.raises(ValueError, match="not a whole number"):
        walk.windows(window_s=window_s, slot_s=200e-9)
    with pytest.raises(ValueError, match="not a whole number"):
        walk.fit_window(*record, 20e-9, 20e-9 + window_s)


@pytest.mark.parametrize("code, bits", [(16, (1, 0, 0, 0, 0)), (1, (0, 0, 0, 0, 1)), (15, (0, 1, 1, 1, 1)),
                                        (22, (1, 0, 1, 1, 0))])
def test_serial_bits_go_d4_first(code, bits):
    assert walk.serial_bits(code) == bits


@pytest.mark.parametrize("code", [32, -1, 2.5])
def test_serial_bits_of_no_code_fail(code):
    with pytest.raises(ValueError, match="not a 5-bit code"):
        walk.serial_bits(code)


def rising(events):
    return [time for (time, level), (_, before) in zip(events[1:], events) if level and not before]


def test_le_rises_at_each_code_change():
    le = rising(walk.control_events()["le"])
    np.testing.assert_allclose(le, np.array([5, 181, 302, 423, 544, 665, 786, 907]) * 1e-9, rtol=1e-9)
    # every code after the first changes where its window assumes; the first holds through the lead
    np.testing.assert_allclose(le[1:], [start - walk.SETTLE_S for start, _ in walk.windows()[1:]], rtol=1e-9)
    assert le[0] < walk.windows()[0][0] - walk.SETTLE_S


def test_serial_frame_of_code_16():
    events = walk.control_events()
    sclk = [time for time in rising(events["sclk"]) if 600e-9 < time < 665e-9]
    np.testing.assert_allclose(sclk, np.array([615, 625, 635, 645, 655]) * 1e-9, rtol=1e-9)
    sdi = events["sdi"]
    levels = [next(level for time, level in reversed(sdi) if time < edge) for edge in sclk]
    assert levels == [1, 0, 0, 0, 0]


def latched(events):
    """D at each rising LE, read by the port table's rules, with the P and shift register levels at that edge."""
    timeline = sorted((time, name, level) for name, pin in events.items() for time, level in pin)
    state = {name: None for name in events}
    shift, code, loads = None, None, []
    for time, name, level in timeline:
        edge = state[name] == 0 and level == 1
        state[name] = level
        if name == "rst_n" and level == 0:
            shift = code = walk.RESET_CODE
        elif name == "sclk" and edge and state["rst_n"]:
            shift = ((shift << 1) | state["sdi"]) & 31
        elif name == "le" and edge and state["rst_n"]:
            parallel = sum(state[f"p{bit}"] << bit for bit in range(5))
            code = parallel if state["ps"] else shift
            loads.append((time, code, state["ps"], parallel, shift))
    return loads


def test_stimulus_loads_each_code_by_its_port():
    loads = latched(walk.control_events())
    assert [code for _, code, *_ in loads] == list(walk.WALK)
    assert [ps for _, _, ps, *_ in loads] == [int(code not in walk.SERIAL_CODES) for code in walk.WALK]
    assert sum(1 for code in walk.WALK if code in walk.SERIAL_CODES) >= 3
    # P differs from a serial code and the shift register from a parallel one, so a swapped PS shows
    for _, code, ps, parallel, shift in loads[1:]:
        assert (shift if ps else parallel) != code


def test_reset_before_the_first_code():
    events = walk.control_events()
    assert events["rst_n"] == [(0.0, 1), (walk.RESET_S[0], 0), (walk.RESET_S[1], 1)]
    first_sclk = rising(events["sclk"])[0]
    assert walk.RESET_S[1] < min(first_sclk, walk.latches()[0])


def test_serial_frame_that_does_not_fit_fails():
    with pytest.raises(ValueError, match="serial frame of code 4 starts at 1.85e-07 s"):
        walk.control_events(slot_s=60e-9)


def test_control_pwl_of_the_reset():
    assert (walk.control_pwl(walk.control_events()["rst_n"], 1.2)
            == "pwl(0 1.2 9.3e-10 1.2 1.03e-09 0 2.93e-09 0 3.03e-09 1.2)")


@pytest.mark.parametrize("change, message", [(dict(reset_s=(1e-9, 6e-9)), "does not end before the first latch"),
                                             (dict(load_s=70e-9), "outside the lead")])
def test_first_latch_after_the_reset_and_within_the_lead(change, message):
    with pytest.raises(ValueError, match=message):
        walk.control_events(**change)


def test_control_edges_come_early_by_the_latency():
    text = walk.control_pwl(walk.control_events()["le"], 1.08)
    numbers = np.array(text.removeprefix("pwl(").removesuffix(")").split(), dtype=float)
    time, level = numbers[0::2], numbers[1::2]
    rises = [(time[i] + time[i + 1]) / 2 for i in range(len(time) - 1) if level[i] == 0 and level[i + 1] == 1.08]
    np.testing.assert_allclose(rises, np.array(walk.latches()) - 20e-12, rtol=1e-9)
    np.testing.assert_allclose(time[2::2] - time[1::2], walk.EDGE_S, rtol=1e-6)


def test_overlapping_control_edges_fail():
    with pytest.raises(ValueError, match="overlaps"):
        walk.control_pwl([(0.0, 0), (1e-9, 1), (1.05e-9, 0)], 1.2)


def test_tones_of_every_slot_recovered(record):
    phasors, beats = walk.slot_fits(*record)
    amplitudes = np.abs(phasors)
    np.testing.assert_allclose(amplitudes[:, 0], peaks(CARRIER_V, CARRIER_DB), rtol=2e-4)
    np.testing.assert_allclose(amplitudes[:, 1], peaks(BLOCKER_V, BLOCKER_DB), rtol=2e-4)
    np.testing.assert_allclose(amplitudes[:, 2], 0.01 * peaks(BLOCKER_V, BLOCKER_DB), rtol=2e-3)
    np.testing.assert_allclose(amplitudes[:, 3], 0.002 * peaks(BLOCKER_V, BLOCKER_DB), rtol=1e-2)
    # the carrier is a sine at 0.7 rad per slot, which is -90 degrees from a cosine at the window's start
    start = np.array([start for start, _ in walk.windows()])
    expected = 0.7 * np.arange(len(walk.WALK)) + 2 * np.pi * walk.CARRIER_HZ * start - np.pi / 2
    np.testing.assert_allclose(np.angle(phasors[:, 0] * np.exp(-1j * expected)), 0, atol=1e-3)
    # both beats are referred to the window's start, so they match the window's phasor
    for beat in (0, 1):
        np.testing.assert_allclose(np.abs(beats[:, beat, 0]), np.abs(phasors[:, 0]), rtol=2e-4)
        np.testing.assert_allclose(np.angle(beats[:, beat, 0] / phasors[:, 0]), 0, atol=1e-3)


def test_figures_of_a_known_walk(tmp_path, record):
    path = write_waveform(tmp_path / "rfo.txt", *record)
    time, voltage, pins = walk.read_waveform(path, STOP_S)
    values = walk.figures(*walk.slot_fits(time, voltage))
    np.testing.assert_allclose(pins, synthetic_pins(time), atol=1e-9)
    assert values["error_db"] == pytest.approx(0.3, abs=2e-3)
    assert values["error_signed_db"] == pytest.approx(0.3, abs=2e-3)
    assert values["error_code"] == 16
    for code, planted in CARRIER_DB.items():
        assert values[f"step_c{code:02d}_db"] == pytest.approx(0.5 * code + planted, abs=2e-3)
    assert values["il_ref_db"] == pytest.approx(-10 - walk.output_dbm(CARRIER_V), abs=2e-3)
    assert values["blocker_error_signed_db"] == pytest.approx(-0.6, abs=2e-3)
    assert values["blocker_error_code"] == 8
    assert values["blocker_il_ref_db"] == pytest.approx(10 - walk.output_dbm(BLOCKER_V), abs=2e-3)
    # the largest product is the lower one, 40 dB under the blocker at code 0
    assert values["im3_dbm"] == pytest.approx(walk.output_dbm(0.01 * BLOCKER_V), abs=0.02)
    assert values["im3_code"] == 0
    assert abs(values["drift_db"]) < 1e-3


@pytest.mark.parametrize("planted, signed, code", [({4: 0.3, 31: -0.4}, -0.4, 31), ({4: -0.4, 31: 0.3}, -0.4, 4),
                                                   ({4: 0.4, 31: -0.3}, 0.4, 4), ({4: -0.3, 31: 0.4}, 0.4, 31)])
def test_worst_code_in_either_order(planted, signed, code):
    time = uneven_time()
    values = walk.figures(*walk.slot_fits(time, synthetic_output(time, carrier=peaks(CARRIER_V, planted))))
    assert values["error_signed_db"] == pytest.approx(signed, abs=2e-3)
    assert values["error_db"] == pytest.approx(abs(signed), abs=2e-3)
    assert values["error_code"] == code


@pytest.mark.parametrize("drift_db", [0.2, -0.2])
def test_carrier_drifting_across_its_window_fails(drift_db):
    time = uneven_time()
    fits = walk.slot_fits(time, synthetic_output(time, drift_slot=4, drift_db=drift_db))
    with pytest.raises(ValueError, match="still moves .* code 8"):
        walk.figures(*fits)


@pytest.mark.parametrize("drift_db", [0.03, -0.03])
def test_small_drift_reads_at_the_window_centre(drift_db):
    time = uneven_time()
    phasors, beats = walk.slot_fits(time, synthetic_output(time, drift_slot=4, drift_db=drift_db))
    middle = peaks(CARRIER_V, CARRIER_DB)[4] * 10 ** (drift_db / 2 / 20)
    assert np.abs(phasors[4, 0]) == pytest.approx(middle, rel=2e-4)
    # from the middle of the first beat to the middle of the last, four fifths of the window
    assert walk.figures(phasors, beats)["drift_db"] == pytest.approx(0.8 * drift_db, abs=1e-3)


def test_window_of_no_whole_number_of_beats_fails(record):
    with pytest.raises(ValueError, match="beats"):
        walk.fit_window(*record, 20e-9, 60e-9, beat_s=40e-9 / 1.5)


def test_walk_errors_refuse_what_they_cannot_judge():
    carrier = peaks(CARRIER_V, CARRIER_DB)
    with pytest.raises(ValueError):
        walk.walk_errors(carrier[:-1])
    with pytest.raises(ValueError):
        walk.walk_errors(np.where(np.arange(carrier.size) == 3, 0.0, carrier))
    with pytest.raises(ValueError):
        walk.walk_errors(carrier, codes=(1, 0, 2, 4, 8, 16, 15, 31))


def test_gap_in_the_record_fails(record):
    time, voltage = record
    start, _ = walk.windows()[2]
    keep = (time < start + 5e-9) | (time > start + 5.1e-9)
    with pytest.raises(ValueError, match="gap"):
        walk.slot_fits(time[keep], voltage[keep])


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(WaveformError, match="not found"):
        walk.read_waveform(tmp_path / "rfo.txt", STOP_S)


HEADER = " time v(rfo) v(d0) v(d1) v(d2) v(d3) v(d4) \n"
PINS_LOW = " 0 0 0 0 0"


@pytest.mark.parametrize("text, message", [
    (HEADER + f" 0 0.1{PINS_LOW} \n 1e-11 oops{PINS_LOW} \n 2e-11 0.1{PINS_LOW} \n 3e-11 0.1{PINS_LOW} \n",
     "not a number"),
    (HEADER + f" 0 0.1{PINS_LOW} \n 1e-11 0.1 0 0 nan 0 0 \n 2e-11 0.1{PINS_LOW} \n 3e-11 0.1{PINS_LOW} \n",
     "not a finite"),
    (HEADER + f" 0 0.1{PINS_LOW} \n 1e-11 0.1 0.2{PINS_LOW} \n 2e-11 0.1{PINS_LOW} \n 3e-11 0.1{PINS_LOW} \n",
     "8 numbers"),
    (HEADER + f" 0 0.1{PINS_LOW} \n 2e-11 0.1{PINS_LOW} \n 1e-11 0.1{PINS_LOW} \n 3e-11 0.1{PINS_LOW} \n", "backwards"),
    (HEADER.replace("rfo", "rfi") + f" 0 0.1{PINS_LOW} \n 1e-11 0.1{PINS_LOW} \n 2e-11 0.1{PINS_LOW} \n"
     f" 3e-11 0.1{PINS_LOW} \n", "no column v\\(rfo\\)"),
    ("", "empty"),
])
def test_garbled_waveform_fails(tmp_path, text, message):
    path = tmp_path / "rfo.txt"
    path.write_text(text)
    with pytest.raises(WaveformError, match=message):
        walk.read_waveform(path, 3e-11)


def test_waveform_cut_at_a_line_end_fails(tmp_path, record):
    time, voltage = record
    keep = time < 0.9 * STOP_S
    path = write_waveform(tmp_path / "rfo.txt", time[keep], voltage[keep])
    with pytest.raises(ValueError, match="covers"):
        walk.read_waveform(path, STOP_S)


def test_waveform_cut_inside_a_line_fails(tmp_path, record):
    path = write_waveform(tmp_path / "rfo.txt", *record)
    text = path.read_text()
    path.write_text(text[:-9])
    with pytest.raises(WaveformError, match="cut"):
        walk.read_waveform(path, STOP_S)


def test_deck_trims_then_walks_at_the_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    lines = walk.deck(1.08, 105.0).splitlines()
    sweeps = [i for i, line in enumerate(lines) if line.startswith("sp lin")]
    assert len(sweeps) == len(walk.TRIM_STATES) + len(walk.WALK)
    shell = lines.index("shell python3 -m rietra.sparams trim")
    circuit = lines.index("source walk.cir")
    source = circuit + 1
    assert lines[source] == "source trim_corner.cmd"
    tran = next(i for i, line in enumerate(lines) if line.startswith("tran "))
    assert sweeps[len(walk.TRIM_STATES) - 1] < shell < sweeps[len(walk.TRIM_STATES)]
    assert sweeps[-1] < circuit < source < tran
    assert lines[circuit - 1] == "remcirc"
    assert "set xtrtol=7" in lines[circuit:tran]
    assert lines[tran - 2] == "option temp=105"
    # the walked states' small-signal sweeps run at the corner with the chosen codes
    assert lines[shell + 1:shell + 3] == ["alter vdd dc=1.08", "source trim_corner.cmd"]
    small = [line.split()[1] for line in lines[shell:circuit] if line.startswith("wrdata")]
    assert small == [f"small/c{code:02d}.txt" for code in walk.WALK]
    assert sum(line == "option temp=105" for line in lines[shell:circuit]) == len(walk.WALK)
    assert "alter vd4 dc=1.08" in lines[shell:circuit]
    # the trim's pins are static, and the walk sets no D pin: the logic does
    assert not any("pwl" in line for line in lines)
    assert not any(line.startswith("alter") for line in lines[circuit:tran])
    assert float(lines[tran].split()[2]) == pytest.approx(STOP_S)
    assert lines[tran + 3] == "wrdata walk/rfo.txt v(rfo) v(d0) v(d1) v(d2) v(d3) v(d4)"


def test_walk_circuit_drives_d_through_the_logic(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    lines = walk.walk_circuit(1.08).splitlines()
    assert "vdd vdd 0 dc 1.08" in lines
    inputs = next(line for line in lines if line.startswith("ainput "))
    logic = next(line for line in lines if line.startswith("actrl "))
    outputs = next(line for line in lines if line.startswith("aoutput "))
    assert inputs == ("ainput [sclk sdi le ps p4 p3 p2 p1 p0 rst_n] [sclk_logic sdi_logic le_logic ps_logic "
                      "p4_logic p3_logic p2_logic p1_logic p0_logic rst_n_logic] control_input")
    assert logic == ("actrl [sclk_logic sdi_logic le_logic ps_logic p4_logic p3_logic p2_logic p1_logic p0_logic "
                     "rst_n_logic] [d4_logic d3_logic d2_logic d1_logic d0_logic] control")
    assert outputs == "aoutput [d4_logic d3_logic d2_logic d1_logic d0_logic] [a4 a3 a2 a1 a0] control_output"
    models = {line.split()[1]: line for line in lines if line.startswith(".model")}
    assert models["control_input"] == (".model control_input adc_bridge in_low=0.54 in_high=0.54 "
                                       "rise_delay=1e-11 fall_delay=1e-11")
    assert models["control"] == '.model control d_cosim simulation="ivlng" sim_args=["rietra_ctrl.vvp"] delay=1e-11'
    assert models["control_output"] == (".model control_output dac_bridge out_low=0 out_high=1.08 out_undef=0.54 "
                                        "t_rise=1e-10 t_fall=1e-10")
    for bit in range(5):
        assert f"xbuf{bit} d{bit} a{bit} vdd 0 sg13g2_buf_1" in lines
    for name in walk.CONTROL_INPUTS:
        assert sum(line.startswith(f"vcontrol_{name} {name} 0 pwl(") for line in lines) == 1
    assert "xdut rfi rfo d0 d1 d2 d3 d4 t40 t41 t42 t80 t81 t82 0 vdd 0 rietra" in lines
    assert not any(line.startswith(("vd0", "vd1", "vd2", "vd3", "vd4")) for line in lines)


def test_logic_compiles_from_source(tmp_path):
    walk.compile_logic(tmp_path)
    assert (tmp_path / walk.LOGIC).read_text().startswith("#!")
    assert ":vpi_time_precision - 12;" in (tmp_path / walk.LOGIC).read_text()


def test_logic_that_does_not_compile_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module rietra_ctrl (input logic a;\nendmodule\n")
    monkeypatch.setattr(walk, "RTL", broken)
    with pytest.raises(session.SimulationError, match="iverilog failed"):
        walk.compile_logic(tmp_path)


def test_codes_on_the_pins_of_a_known_walk(record):
    time, _ = record
    switch = walk.check_codes(time, synthetic_pins(time), 1.2)
    # 80 ps of delay and 90% of a 100 ps edge, to the first sample within 10% of the rails, 5 to 20 ps later
    assert 170e-12 < switch <= 190e-12


def test_pin_codes_read_bit_0_first_and_refuse_mid_levels():
    pins = np.array([[1.2, 1.2, 0.6], [0, 0, 0], [0, 0, 0], [0, 0.1, 0], [0, 1.15, 0]])
    assert list(walk.pin_codes(pins, 1.2)) == [1, 17, -1]
    with pytest.raises(ValueError, match="5 pins"):
        walk.pin_codes(pins[:4], 1.2)


@pytest.mark.parametrize("change, message", [
    (dict(codes=(0, 16, 2, 4, 8, 1, 15, 31)), "D reads 16 .* expected code 1 "),
    (dict(delay_s=1e-9), "D reads .* expected code"),
    (dict(delay_s=-0.3e-9), "D reads -1 .* expected code 31 "),
])
def test_wrong_or_mistimed_codes_on_the_pins_fail(record, change, message):
    time, _ = record
    with pytest.raises(ValueError, match=message):
        walk.check_codes(time, synthetic_pins(time, **change), 1.2)


def test_pin_stuck_between_the_rails_fails(record):
    time, _ = record
    pins = synthetic_pins(time)
    pins[2, time > 500e-9] = 0.6
    with pytest.raises(ValueError, match="D reads -1"):
        walk.check_codes(time, pins, 1.2)


def test_missing_pin_column_fails(tmp_path, record):
    path = write_waveform(tmp_path / "rfo.txt", *record)
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(" ".join(line.split()[:-1]) + " \n" for line in lines))
    with pytest.raises(WaveformError, match="no column v\\(d4\\)"):
        walk.read_waveform(path, STOP_S)


def test_deck_puts_both_tones_on_the_input(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    lines = walk.deck(1.2, 25.0).splitlines()
    port = next(line for line in lines if line.startswith("vp1 "))
    blocker = next(line for line in lines if line.startswith("vblocker "))
    assert port.split()[1:3] == ["rfi", "blocker"] and "sin(0 0.2 2.45e+09)" in port and "z0 50" in port
    assert blocker.split()[1:3] == ["blocker", "0"] and "sin(0 2 2.4e+09)" in blocker


def run_main(monkeypatch, tmp_path, capsys, waveform, pins=None, seed=None, small=SMALL_S21, argv=("walk",)):
    """main() with iverilog left out and ngspice replaced by a writer of the trim codes and the given waveform."""
    for name, value in (("DIR", tmp_path), ("VDD", "1.2"), ("TEMP", "25"), ("HEADER", "header.spice"),
                        ("NETLIST", "cells.spice")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    if seed is None:
        monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_SEED", seed)

    def simulate(deck, log, folder, minutes=8):
        (folder / "session.sp").write_text(deck)
        (folder / "trim.txt").write_text("t4 = 4\nt8 = 3\n")
        if small is not None:
            for code, s21 in zip(walk.WALK, small):
                write_sweep(folder / walk.SMALL / f"c{code:02d}.txt", s21)
        if waveform is not None:
            write_waveform(folder / walk.WAVEFORM, *waveform, pins)

    monkeypatch.setattr(session, "run", simulate)
    monkeypatch.setattr(walk, "compile_logic", lambda folder: (folder / walk.LOGIC).write_text(""))
    try:
        walk.main(list(argv))
        code = 0
    except SystemExit as stop:
        code = stop.code
    out, err = capsys.readouterr()
    return code, out, err


def test_main_prints_the_figures(monkeypatch, tmp_path, capsys, record):
    code, out, err = run_main(monkeypatch, tmp_path, capsys, record)
    assert code == 0, err
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert figures["t8"] == "3"
    assert float(figures["error_db"]) == pytest.approx(0.3, abs=2e-3)
    # the record's planted errors against small-signal steps of exactly the nominal ones
    assert float(figures["shift_db"]) == pytest.approx(0.3, abs=2e-3)
    assert float(figures["shift_signed_db"]) == pytest.approx(0.3, abs=2e-3)
    assert figures["shift_code"] == "16"
    assert float(figures["il_ref_sparams_db"]) == pytest.approx(3.5, abs=1e-6)
    assert float(figures["il_ref_db"]) == pytest.approx(-10 - walk.output_dbm(CARRIER_V), abs=2e-3)
    names = list(figures)
    assert names[names.index("il_ref_db") + 1] == "il_ref_sparams_db"
    assert 170 < float(figures["switch_ps"]) <= 190
    assert (tmp_path / walk.CIRCUIT).read_text().count(" pwl(") == len(walk.CONTROL_INPUTS)


def test_main_with_d_held_at_reset_fails(monkeypatch, tmp_path, capsys, record):
    time, _ = record
    code, out, err = run_main(monkeypatch, tmp_path, capsys, record, synthetic_pins(time, codes=(31,) * 8))
    assert code != 0
    assert "D reads 31" in err and "expected code 0" in err
    assert "error_db" not in out


def test_main_with_a_mismatch_sample_fails(monkeypatch, tmp_path, capsys, record):
    code, out, err = run_main(monkeypatch, tmp_path, capsys, record, seed="7")
    assert code != 0
    assert "no mismatch sample" in err


def test_main_without_a_waveform_fails(monkeypatch, tmp_path, capsys):
    code, out, err = run_main(monkeypatch, tmp_path, capsys, None)
    assert code != 0
    assert "rfo.txt: file not found" in err
    assert "error_db" not in out


def test_main_with_a_cut_waveform_fails(monkeypatch, tmp_path, capsys, record):
    time, voltage = record
    keep = time < 0.5 * STOP_S
    code, out, err = run_main(monkeypatch, tmp_path, capsys, (time[keep], voltage[keep]))
    assert code != 0
    assert "covers" in err
    assert "error_db" not in out


def test_second_order_products_above_the_carrier_read_as_no_drift(record):
    time, voltage = record
    products = (0.05 * np.sin(2 * np.pi * 2 * walk.BLOCKER_HZ * time + 0.4)
                + 0.03 * np.sin(2 * np.pi * (walk.BLOCKER_HZ + walk.CARRIER_HZ) * time))
    values = walk.figures(*walk.slot_fits(time, voltage + products))
    assert abs(values["drift_db"]) < 1e-3
    assert values["error_signed_db"] == pytest.approx(0.3, abs=2e-3)



def test_blocker_shift_of_known_steps():
    walked = [0.0, 0.45, 1.02, 1.9, 4.0, 8.05, 7.5, 15.3]
    values = walk.blocker_shifts(walked, SMALL_S21)
    # walked less nominal: -0.05, +0.02, -0.1, 0, +0.05, 0, -0.2 at code 31
    assert values["shift_db"] == pytest.approx(0.2, abs=1e-9)
    assert values["shift_signed_db"] == pytest.approx(-0.2, abs=1e-9)
    assert values["shift_code"] == 31
    assert values["il_ref_sparams_db"] == pytest.approx(3.5, abs=1e-9)
    np.testing.assert_allclose(walk.small_signal_steps(SMALL_S21), [0.5 * code for code in walk.WALK], atol=1e-9)


@pytest.mark.parametrize("planted, signed, code", [({4: 0.06, 31: -0.09}, -0.09, 31), ({4: -0.09, 31: 0.06}, -0.09, 4),
                                                   ({4: 0.09, 31: -0.06}, 0.09, 4), ({4: -0.06, 31: 0.09}, 0.09, 31)])
def test_blocker_shift_picks_the_worst_code_in_either_order(planted, signed, code):
    walked = [0.5 * each + planted.get(each, 0.0) for each in walk.WALK]
    values = walk.blocker_shifts(walked, SMALL_S21)
    assert values["shift_signed_db"] == pytest.approx(signed, abs=1e-9)
    assert values["shift_db"] == pytest.approx(abs(signed), abs=1e-9)
    assert values["shift_code"] == code


def test_shift_reads_the_small_signal_step_not_the_nominal_one():
    # a reference state 0.2 dB lossier under small signal shortens every small-signal step by 0.2 dB
    small = SMALL_S21 * np.where(np.arange(len(walk.WALK)) == 0, 10 ** (-0.2 / 20), 1.0)
    walked = [0.5 * code for code in walk.WALK]
    values = walk.blocker_shifts(walked, small)
    assert values["shift_db"] == pytest.approx(0.2, abs=1e-9)
    assert values["shift_signed_db"] == pytest.approx(0.2, abs=1e-9)
    assert values["il_ref_sparams_db"] == pytest.approx(3.7, abs=1e-9)


@pytest.mark.parametrize("small, walked", [
    (SMALL_S21[:-1], None),
    (np.where(np.arange(len(walk.WALK)) == 3, 0.0, SMALL_S21), None),
    (np.where(np.arange(len(walk.WALK)) == 5, np.nan, SMALL_S21), None),
    (SMALL_S21, [0.0, 0.5, 1.0]),
    (SMALL_S21, [0.0, 0.5, 1.0, 2.0, np.nan, 8.0, 7.5, 15.5]),
])
def test_blocker_shift_refuses_what_it_cannot_judge(small, walked):
    walked = [0.5 * code for code in walk.WALK] if walked is None else walked
    with pytest.raises(ValueError):
        walk.blocker_shifts(walked, small)


def test_small_signal_sweeps_read_at_the_carrier(tmp_path):
    for code, s21 in zip(walk.WALK, SMALL_S21):
        write_sweep(tmp_path / f"c{code:02d}.txt", s21)
    np.testing.assert_allclose(walk.read_small_signal(tmp_path), SMALL_S21, rtol=1e-8)


def test_missing_or_garbled_small_signal_sweep_fails(tmp_path):
    for code, s21 in zip(walk.WALK, SMALL_S21):
        write_sweep(tmp_path / f"c{code:02d}.txt", s21)
    (tmp_path / "c08.txt").unlink()
    with pytest.raises(session.SimulationError, match="c08.txt: ngspice wrote no sweep"):
        walk.read_small_signal(tmp_path)
    text = (tmp_path / "c04.txt").read_text().splitlines()
    (tmp_path / "c08.txt").write_text("\n".join(text[:-1]) + "\n")
    with pytest.raises(session.SimulationError, match="numbers"):
        walk.read_small_signal(tmp_path)


def test_main_without_small_signal_sweeps_fails(monkeypatch, tmp_path, capsys, record):
    code, out, err = run_main(monkeypatch, tmp_path, capsys, record, small=None)
    assert code != 0
    assert "ngspice wrote no sweep" in err
    assert "shift_db" not in out


# Glitch-safe mode: GS high, and every window opens after the interval and the settling

def test_glitch_safe_windows_open_after_the_interval():
    mode = walk.GLITCH_SAFE
    assert mode.glitch_safe and not walk.DIRECT.glitch_safe
    assert mode.settle_s == pytest.approx(70e-9)
    assert mode.slot_s == pytest.approx(171e-9)
    assert mode.stop_s == pytest.approx(60e-9 + 8 * 171e-9)
    assert walk.DIRECT.slot_s == pytest.approx(walk.SLOT_S) and walk.DIRECT.stop_s == pytest.approx(STOP_S)
    for slot, (start, stop) in enumerate(walk.windows(slot_s=mode.slot_s, settle_s=mode.settle_s)):
        latch = walk.LEAD_S + slot * mode.slot_s
        assert start == pytest.approx(latch + 70e-9)
        assert stop == pytest.approx(start + 100e-9)
        assert stop < latch + mode.slot_s
    assert walk.latches(slot_s=mode.slot_s)[1] == pytest.approx(walk.LEAD_S + mode.slot_s)


def test_glitch_safe_deck_holds_gs_high_and_runs_longer(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    mode = walk.GLITCH_SAFE
    lines = walk.deck(1.08, 105.0, mode).splitlines()
    tran = next(line for line in lines if line.startswith("tran "))
    assert float(tran.split()[2]) == pytest.approx(mode.stop_s)
    gs_high = "xdut rfi rfo d0 d1 d2 d3 d4 t40 t41 t42 t80 t81 t82 vdd vdd 0 rietra"
    assert gs_high in lines
    circuit = walk.walk_circuit(1.08, mode).splitlines()
    assert gs_high in circuit
    le = next(line for line in circuit if line.startswith("vcontrol_le "))
    assert le == f"vcontrol_le le 0 {walk.control_pwl(walk.control_events(slot_s=mode.slot_s)['le'], 1.08)}"
    assert le != next(line for line in walk.walk_circuit(1.08).splitlines() if line.startswith("vcontrol_le "))


def test_main_in_glitch_safe_mode(monkeypatch, tmp_path, capsys):
    mode = walk.GLITCH_SAFE
    time = uneven_time(stop_s=mode.stop_s)
    record = (time, synthetic_output(time, mode=mode))
    code, out, err = run_main(monkeypatch, tmp_path, capsys, record, synthetic_pins(time, mode=mode),
                              argv=("walk", "gs"))
    assert code == 0, err
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert float(figures["error_db"]) == pytest.approx(0.3, abs=2e-3)
    assert float(figures["il_ref_db"]) == pytest.approx(-10 - walk.output_dbm(CARRIER_V), abs=2e-3)
    assert " vdd vdd 0 rietra" in (tmp_path / walk.CIRCUIT).read_text()


def test_main_reads_a_direct_record_as_glitch_safe_and_fails(monkeypatch, tmp_path, capsys, record):
    code, out, err = run_main(monkeypatch, tmp_path, capsys, record, argv=("walk", "gs"))
    assert code != 0
    assert "covers" in err
    assert "error_db" not in out


def test_main_with_an_unknown_mode_fails(monkeypatch, tmp_path, capsys, record):
    code, out, err = run_main(monkeypatch, tmp_path, capsys, record, argv=("walk", "glitch"))
    assert code != 0
    assert "usage" in err
