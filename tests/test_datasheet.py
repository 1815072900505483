import re
import shutil

import numpy as np
import pytest

from rietra import datasheet, record, settle, sparams, transition
from rietra.datasheet import DatasheetError
from rietra.measure import CODES
from rietra.session import BAND
from rietra.touchstone import write_s2p
from rietra.transient import WaveformError

CARRIER_HZ = 2.45e9
PERIOD_S = 1 / CARRIER_HZ
EDGE_S = 20e-9
STOP_S = 100e-9
STEP_DB = 15.5
TAU_S = 3e-9
CELLS = "* The cells of bench {bench}\n* rietra_core\n.subckt rietra_core a b vss\nr1 a b 10\n.ends rietra_core\n"
# planted worst errors: (corner, code, trimmed or mid scale) -> error at 2.4 GHz, at 2.5 GHz
PLANTED = {("slow", 9, "trimmed"): (0.2, 0.2), ("typ", 31, "trimmed"): (0.1, 0.15),
           ("fast", 5, "untrimmed"): (-0.3, -0.1)}
BLOCKER_LINES = {"m10": 0.09, "p0": 0.1, "p5": 0.11, "p10": 0.15, "p15": 0.3}
GAINS = {"small": -8.72, "m10": -8.72, "m7p5": -8.72, "m5": -8.721, "m2p5": -8.722, "p0": -8.724, "p2p5": -8.726,
         "p5": -8.73, "p7p5": -8.74, "p10": -8.77, "p12p5": -8.87, "p15": -9.12}


def simulator_time(stop_s=STOP_S, step_s=8e-12, seed=5):
    rng = np.random.default_rng(seed)
    time = np.concatenate([[0.0], np.cumsum(step_s * rng.uniform(0.5, 1.0, size=int(2 * stop_s / step_s)))])
    return np.append(time[time < stop_s], stop_s)


def stepped_carrier(time, step_db=STEP_DB, overshoot=3.0, tau_s=TAU_S):
    """0.2 V carrier that drops by step_db at EDGE_S and approaches it as 1 + overshoot exp(-t / tau)."""
    after = np.clip(time - EDGE_S, 0, None)
    envelope = np.where(time < EDGE_S, 1.0, 10 ** (-step_db / 20) * (1 + overshoot * np.exp(-after / tau_s)))
    return 0.2 * envelope * np.sin(2 * np.pi * CARRIER_HZ * time + 0.4)


def control(time):
    return np.clip((time - EDGE_S + 50e-12) / 100e-12, 0, 1) * 1.2


# Carrier amplitude against time

def test_envelope_reads_a_known_step():
    time = simulator_time()
    low = 0.2 * 10 ** (-4 / 20)
    output = np.where(time < EDGE_S, 0.2, low) * np.sin(2 * np.pi * CARRIER_HZ * time + 1.0)
    centres, amplitude = transition.envelope(time, output, CARRIER_HZ, 5e-9, 60e-9)
    assert centres[0] == pytest.approx(5e-9 + PERIOD_S / 2, abs=PERIOD_S / 40)
    clear = np.abs(centres - EDGE_S) > PERIOD_S
    assert np.allclose(amplitude[clear & (centres < EDGE_S)], 0.2, rtol=1e-4)
    assert np.allclose(amplitude[clear & (centres > EDGE_S)], low, rtol=1e-4)
    # halfway between the two amplitudes at the step, give or take a period
    middle = centres[np.argmin(np.abs(amplitude - (0.2 + low) / 2))]
    assert middle == pytest.approx(EDGE_S, abs=PERIOD_S)


def test_envelope_needs_a_whole_period():
    time = simulator_time()
    with pytest.raises(WaveformError, match="no whole period"):
        transition.envelope(time, np.sin(2 * np.pi * CARRIER_HZ * time), CARRIER_HZ, 10e-9, 10e-9 + PERIOD_S / 2)


# Settling envelope

def test_settle_trace_of_a_known_step():
    time = simulator_time()
    time_ns, attenuation, final = datasheet.settle_trace(time, control(time), stepped_carrier(time))
    assert time_ns[0] == pytest.approx(-settle.BEFORE_S * 1e9 + PERIOD_S / 2 * 1e9, abs=0.01)
    assert final == pytest.approx(STEP_DB, abs=0.005)
    assert np.allclose(attenuation[time_ns < -1], 0, atol=1e-4)
    # 1 + 3 exp(-t / tau) at 10 ns after the edge, 20 log10 of it under the final attenuation
    at = np.argmin(np.abs(time_ns - 10))
    assert attenuation[at] == pytest.approx(STEP_DB - 20 * np.log10(1 + 3 * np.exp(-10e-9 / TAU_S)), abs=0.01)


def test_settle_trace_needs_time_before_the_edge():
    time = simulator_time()
    with pytest.raises(DatasheetError, match="before it"):
        datasheet.settle_trace(time, control(time + 15e-9), stepped_carrier(time))


# Deck logs

def test_deck_figures_pass_over_ngspice_lines(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\ngain_p15_db = -9.12\n"
                   "Stack = 0 bytes.\nTotal elapsed time (seconds) = 17.521 \n")
    assert datasheet.deck_figures(log) == {"gain_p15_db": -9.12}


@pytest.mark.parametrize("line, message", [
    ("gain_p15_db = nan", "not a figure"), ("gain_p15_db = -9.1x", "not a figure"),
    ("Error: no such vector v(rfo)", "the run failed"), ("doAnalyses: TRAN:  Timestep too small", "the run failed"),
])
def test_deck_figures_reject_a_failed_or_garbled_log(tmp_path, line, message):
    log = tmp_path / "run.log"
    log.write_text(f"gain_small_db = -8.72\n{line}\n")
    with pytest.raises(DatasheetError, match=message):
        datasheet.deck_figures(log)


def test_compression_levels_from_tags(tmp_path):
    figures = {f"gain_{tag}_db": value for tag, value in GAINS.items()}
    changes = datasheet.compression_levels(figures, tmp_path / "run.log")
    assert list(changes) == [-10, -7.5, -5, -2.5, 0, 2.5, 5, 7.5, 10, 12.5, 15]
    assert changes[15] == pytest.approx(-0.4)
    assert changes[-7.5] == pytest.approx(0.0)
    del figures["gain_p12p5_db"]
    with pytest.raises(DatasheetError, match=r"no gain at \+12.5 dBm"):
        datasheet.compression_levels(figures, tmp_path / "run.log")


# The whole generator on a made-up signoff run and datasheet runs

def states(corner, kind):
    """S-parameters of the 32 states: 2.5 dB reference loss, nominal steps plus the planted errors."""
    result = {}
    for code in CODES:
        error = np.linspace(*PLANTED.get((corner, code, kind), (0.0, 0.0)), BAND.points)
        s = np.zeros((BAND.points, 2, 2), complex)
        s[:, 1, 0] = s[:, 0, 1] = 10 ** (-(2.5 + 0.5 * code + error) / 20) * np.exp(-1j * np.radians(0.1 * code))
        s[:, 0, 0] = 10 ** (-(12 + 0.1 * code) / 20)
        s[:, 1, 1] = 10 ** (-(13 + 0.1 * code) / 20)
        result[code] = s
    return result


def write_wrdata(path, time, columns):
    rows = "".join(" " + " ".join(f"{value:.10e}" for value in row) + " \n" for row in zip(time, *columns.values()))
    path.write_text(" time " + " ".join(columns) + "\n" + rows)


def signoff_folder(root):
    folder = root / "signoff"
    values = ["row,where,value,unit,netlist"]
    time = simulator_time()
    for corner in datasheet.CORNERS:
        run = folder / "spec" / "sparams" / corner
        sweeps = {kind: states(corner, kind) for kind in ("trimmed", "untrimmed")}
        for kind, by_code in sweeps.items():
            (run / kind).mkdir(parents=True)
            for code, s in by_code.items():
                write_s2p(run / kind / f"c{code:02d}.s2p", BAND.frequencies_hz(), s)
        figures = sparams.figures(sweeps["trimmed"], sweeps["untrimmed"], sweeps["trimmed"])
        (run / "trim.txt").write_text("t4 = 4\nt8 = 3\n")
        (run / "command.log").write_text("t4 = 4\nt8 = 3\n" + "".join(f"{name} = {value:.6g}\n"
                                                                    for name, value in figures.items()))
        (run / "cells.spice").write_text(CELLS.format(bench="sparams"))
        for row, figure in (("accuracy", "error_db"), ("accuracy_untrimmed", "error_untrimmed_db"),
                            ("phase", "phase_error_deg"), ("return_loss_in", "rl_in_db"),
                            ("return_loss_out", "rl_out_db")):
            values.append(f"{row},{corner},{figures[figure]:.6g},dB,schematic")

        run = folder / "spec" / "settle" / corner
        run.mkdir(parents=True)
        write_wrdata(run / "settle.txt", time, {"v(ctl)": control(time), "v(rfo)": stepped_carrier(time)})
        (run / "run.log").write_text("Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n")
        (run / "post.log").write_text("\n".join(settle.figures(run)) + "\n")
        values.append(f"settle,{corner},{record.read_figures(run / 'post.log')['settle_ns']},ns,schematic")
    (folder / "spec" / "values.csv").write_text("\n".join(values) + "\n")
    return folder


def runs_folder(root):
    runs = root / "runs"
    run = runs / "model_records" / "spec" / "model_records" / "typ"
    run.mkdir(parents=True)
    run.joinpath("command.log").write_text("".join(f"blocker_{tag}_walk_error_db = {value}\n"
                                                   f"blocker_{tag}_shift_signed_db = {-value / 3:.4f}\n"
                                                   for tag, value in BLOCKER_LINES.items()))
    run = runs / "compression" / "spec" / "compression" / "typ"
    run.mkdir(parents=True)
    run.joinpath("run.log").write_text("".join(f"gain_{tag}_db = {value}\n" for tag, value in GAINS.items())
                                       + "Stack = 0 bytes.\n")
    for bench, overshoot in (("transition", -0.5), ("transition_gs", 0.5)):
        run = runs / bench / "spec" / bench / "typ"
        run.mkdir(parents=True)
        time = simulator_time()
        carrier = np.sin(2 * np.pi * CARRIER_HZ * time)
        write_wrdata(run / "transition.txt", time, {"v(ctl)": control(time), "v(src)": 0.4 * carrier,
                                                    "v(rfo)": stepped_carrier(time, step_db=4.0, overshoot=overshoot)})
        run.joinpath("run.log").write_text("Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n")
        run.joinpath("post.log").write_text("\n".join(transition.figures(run)) + "\n")
    for bench in ("model_records", "compression", "transition", "transition_gs"):
        (runs / bench / "spec" / bench / "typ" / "cells.spice").write_text(CELLS.format(bench=bench))
    return runs


@pytest.fixture(scope="module")
def made(tmp_path_factory):
    root = tmp_path_factory.mktemp("made")
    return signoff_folder(root), runs_folder(root)


@pytest.fixture
def inputs(made, tmp_path):
    signoff, runs = (shutil.copytree(folder, tmp_path / folder.name) for folder in made)
    return signoff, runs, tmp_path / "plots"


def generate(signoff, runs, plots, *extra):
    return datasheet.main(["--signoff", str(signoff), "--runs", str(runs), "--plots", str(plots), *extra])


PLOTS = {"error", "phase", "return_loss", "compression", "blocker", "settle", "transition"}


def test_every_plot_and_the_table(inputs, capsys):
    signoff, runs, plots = inputs
    assert generate(signoff, runs, plots) == 0, capsys.readouterr().err
    assert {path.stem for path in plots.glob("*.png")} == PLOTS
    assert all(path.stat().st_size < 100_000 for path in plots.glob("*.png"))
    table = capsys.readouterr().out
    rows = {line.split("|")[1].strip(): [cell.strip() for cell in line.split("|")[3:-1]]
            for line in table.splitlines() if line.startswith("| ")}
    # columns: typ trimmed, typ mid scale, slow trimmed, slow mid scale, fast trimmed, fast mid scale, ...
    assert rows["9"][2] == "+0.200" and rows["9"][3] == "+0.000"
    assert rows["31"][0] == "+0.150"
    assert rows["5"][5] == "-0.300"
    assert rows["trim codes t4, t8"][:2] == ["4, 3", "4, 4"]
    assert f"from {signoff}, run " in " ".join(table.split()) and "on the schematic" in table


def test_footer_names_the_run_and_the_view():
    source = datasheet.Source("build/datasheet/model_records", "2025-12-25 03:45 UTC", "Verilog-A model of the schematic")
    assert source.footer() == ("made by python3 -m rietra.datasheet from build/datasheet/model_records, run "
                               "2025-12-25 03:45 UTC, Verilog-A model of the schematic")


def test_table_between_markers(inputs, capsys):
    signoff, runs, plots = inputs
    document = plots.parent / "datasheet.md"
    document.write_text("# Rietra\n\n<!-- begin states: generated by python3 -m rietra.datasheet -->\nstale table\n"
                        "<!-- end states -->\n\nAfter.\n")
    assert generate(signoff, runs, plots, "--table", str(document)) == 0, capsys.readouterr().err
    text = document.read_text()
    assert "stale table" not in text and "| 9 | 4.5 |" in text and "<!-- end states -->\n\nAfter.\n" in text
    assert "<!-- begin rows: generated by python3 -m rietra.datasheet -->" in text


def cut(path):
    path.write_text(path.read_text()[:-7])


def replace(path, old, new):
    path.write_text(path.read_text().replace(old, new))


def plant(path, name, value):
    """Print another value of one figure."""
    path.write_text(re.sub(rf"^{name} = .*$", f"{name} = {value}", path.read_text(), flags=re.MULTILINE))


SPARAMS_TYP = "spec/sparams/typ"
SETTLE_SLOW = "spec/settle/slow"
TRANSITION = "transition/spec/transition/typ"


@pytest.mark.parametrize("folder, change, missing, message", [
    ("signoff", lambda f: (f / SPARAMS_TYP / "trimmed" / "c31.s2p").unlink(), {"error", "phase", "return_loss"},
     "missing c31.s2p"),
    ("signoff", lambda f: cut(f / SPARAMS_TYP / "untrimmed" / "c07.s2p"), {"error", "phase", "return_loss"},
     "c07.s2p"),
    ("signoff", lambda f: plant(f / SPARAMS_TYP / "command.log", "error_db", 0.31),
     {"error", "phase", "return_loss"}, "not the run's"),
    ("signoff", lambda f: replace(f / "spec" / "values.csv", "accuracy,fast,", "accuracy,fastest,"),
     {"error", "phase", "return_loss"}, "no value of accuracy at fast"),
    ("signoff", lambda f: cut(f / SETTLE_SLOW / "settle.txt"), {"settle"}, "file cut"),
    ("signoff", lambda f: (f / SETTLE_SLOW / "post.log").write_text("settle: settle.txt: file not found\n"),
     {"settle"}, "no settle_ns"),
    ("runs", lambda f: (f / "model_records/spec/model_records/typ/command.log").write_text(
        "modelrecords.py: error: the carrier still moves\n"), {"blocker"}, "the run failed"),
    ("runs", lambda f: replace(f / "compression/spec/compression/typ/run.log", "gain_p15_db = -9.12\n",
                               "Error: timestep too small\n"), {"compression"}, "the run failed"),
    ("runs", lambda f: plant(f / TRANSITION / "post.log", "excursion_signed_db", "-1.2"),
     {"transition"}, "not the run's"),
    ("runs", lambda f: shutil.rmtree(f / "transition"), {"transition"}, "not found"),
    ("runs", lambda f: plant(f / "transition_gs/spec/transition_gs/typ/post.log", "excursion_signed_db", "+1.2"),
     {"transition"}, "not the run's"),
    ("runs", lambda f: replace(f / TRANSITION / "cells.spice", "r1 a b 10", "r1 a b 11"), {"transition"},
     "rietra_core differ"),
], ids=["sweep missing", "sweep cut", "sweep not the run's", "run not accepted", "settle cut", "settle failed",
        "model failed", "compression failed", "transition not the run's", "transition missing",
        "glitch-safe transition not the run's", "circuit changed"])
def test_bad_input_leaves_its_plot_undrawn(inputs, capsys, folder, change, missing, message):
    signoff, runs, plots = inputs
    change(signoff if folder == "signoff" else runs)
    assert generate(signoff, runs, plots) == 1
    error = capsys.readouterr().err
    assert message in error
    assert {path.stem for path in plots.glob("*.png")} == PLOTS - missing


def test_missing_signoff_folder_draws_nothing(inputs, capsys):
    _, runs, plots = inputs
    assert generate(plots.parent / "none", runs, plots) == 1
    assert "values.csv: not found" in capsys.readouterr().err
    assert not list(plots.glob("*.png"))


def test_missing_document_leaves_the_table_and_its_plots_undrawn(inputs, capsys):
    signoff, runs, plots = inputs
    assert generate(signoff, runs, plots, "--table", str(plots.parent / "none.md")) == 1
    assert "none.md: not found" in capsys.readouterr().err
    assert {path.stem for path in plots.glob("*.png")} == PLOTS - {"error", "phase", "return_loss"}


# table of every row

ROWS = {"accuracy": {"name": "accuracy", "figure": "sparams.error_db", "max": 0.5, "unit": "dB"},
        "accuracy_mismatch": {"name": "accuracy_mismatch", "figure": "sparams.error_db", "max": 0.5, "unit": "dB"},
        "settle": {"name": "settle", "figure": "settle.settle_ns", "max": 200, "unit": "ns"},
        "logic_bench": {"name": "logic_bench", "figure": "logic.failures", "max": 0},
        "logic_setup": {"name": "logic_setup", "figure": "flow.setup_slack_ns", "min": 0, "unit": "ns"},
        "model_s21": {"name": "model_s21", "figure": "model.s21_error_db", "max": 0.3, "unit": "dB"}}
DRAWN = "extracted layout of rietra_core, rietra_drv and rietra_dcblk"


def write_values(folder, lines):
    (folder / "spec" / "sparams" / "typ").mkdir(parents=True)
    (folder / "spec" / "sparams" / "typ" / "command.log").write_text("error_db = 0.13\n")
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))


def test_every_row_at_every_corner_with_samples_and_views(tmp_path):
    write_values(tmp_path, ["accuracy,typ,0.13,dB,schematic", "accuracy,crossed,0.25,dB,schematic",
                            "accuracy_mismatch,typ sample 1,0.12,dB,schematic",
                            "accuracy_mismatch,typ sample 2,0.31,dB,schematic", "logic_bench,typ,0,,configured"])
    table = datasheet.rows_table(tmp_path, ROWS, "schematic")
    assert "| accuracy | at most 0.5 | dB | 0.13 |  |  |  | 0.25 | schematic |" in table
    assert "| accuracy_mismatch | at most 0.5 | dB | 0.12 to 0.31 |" in table
    assert "| logic_bench | at most 0 |  | 0 |  |  |  |  | RTL and flow |" in table
    assert "| model_s21 |" in table and table.rstrip().endswith("not measured |")
    drawn = datasheet.rows_table(tmp_path, ROWS, DRAWN)
    assert "| accuracy | at most 0.5 | dB | 0.13 |  |  |  | 0.25 | extracted macro |" in drawn


def test_each_row_names_the_view_of_its_own_bench(tmp_path):
    """signoff marks a row configured when every cell is the configuration's own and schematic when a kit buffer
    is in the bench, on the drawn blocks alike; only the logic's rows come from RTL and the flow."""
    write_values(tmp_path, ["accuracy,typ,0.13,dB,configured", "settle,typ,12.4,ns,schematic",
                            "logic_bench,typ,0,,configured", "logic_setup,typ,1.98,ns,configured",
                            "model_s21,typ,0.014,dB,configured"])
    table = datasheet.rows_table(tmp_path, ROWS, DRAWN)
    assert "| accuracy | at most 0.5 | dB | 0.13 |  |  |  |  | extracted macro |" in table
    assert "| settle | at most 200 | ns | 12.4 |  |  |  |  | extracted macro |" in table
    assert "| logic_bench | at most 0 |  | 0 |  |  |  |  | RTL and flow |" in table
    assert "| logic_setup | at least 0 | ns | 1.98 |  |  |  |  | RTL and flow |" in table
    assert "| model_s21 | at most 0.3 | dB | 0.014 |  |  |  |  | Verilog-A model against the extracted macro |" in table
    schematic = datasheet.rows_table(tmp_path, ROWS, "schematic")
    assert "| accuracy | at most 0.5 | dB | 0.13 |  |  |  |  | schematic |" in schematic
    assert "| model_s21 | at most 0.3 | dB | 0.014 |  |  |  |  | Verilog-A model against the schematic |" in schematic


def test_a_row_without_a_figure_has_no_view(tmp_path):
    write_values(tmp_path, ["accuracy,typ,0.13,dB,configured"])
    with pytest.raises(datasheet.DatasheetError, match="no figure"):
        datasheet.rows_table(tmp_path, {"accuracy": {"name": "accuracy", "max": 0.5}}, DRAWN)


@pytest.mark.parametrize("line", ["accuracy,typ,high,dB,schematic", "accuracy,nowhere,0.1,dB,schematic"])
def test_a_garbled_value_or_corner_fails(tmp_path, line):
    write_values(tmp_path, [line])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.rows_table(tmp_path, ROWS, "schematic")


def test_no_values_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.rows_table(tmp_path, ROWS, "schematic")
