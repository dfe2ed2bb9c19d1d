import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "tests"))
import datasheet  # noqa: E402
import noise_split  # noqa: E402
import plots  # noqa: E402
from test_noise_split import decade_sweep, write_raw  # noqa: E402

AMP = "onoise_n.xcore.xopen.xamp.{}.nsg13_hv_{}"
MUX = "onoise_n.xcore.xopen.xmux.{}.nsg13_hv_nmos"


def sources(pair_channel=30.0):
    """Output noise at 10 kHz in units of 1e-14 V2/Hz, gain 2: pair 60 + 20, mirror 2 + 6, the rest 12."""
    return [
        (AMP.format("x0", "pmos") + "_idid", (pair_channel * 1e-14, 0.0)),
        (AMP.format("x0", "pmos") + "_flicker", (10e-14, -1.15)),
        (AMP.format("x1", "pmos") + "_idid", (pair_channel * 1e-14, 0.0)),
        (AMP.format("x1", "pmos") + "_flicker", (10e-14, -1.15)),
        (AMP.format("x2", "nmos") + "_idid", (1e-14, 0.0)),
        (AMP.format("x3", "nmos") + "_idid", (1e-14, 0.0)),
        ("onoise_n.xcore.xopen.xamp.x4.nr1_thermal", (3e-14, 0.0)),
        ("onoise_n.xcore.xopen.xamp.x5.nr1_thermal", (3e-14, 0.0)),
        (AMP.format("x6", "pmos") + "_idid", (1e-14, 0.0)),
        (AMP.format("x7", "nmos") + "_idid", (0.5e-14, 0.0)),
        (AMP.format("x8", "pmos") + "_idid", (0.5e-14, 0.0)),
        ("onoise_n.xcore.xopen.xamp.x9.nr1_thermal", (0.5e-14, 0.0)),
        (AMP.format("x11", "nmos") + "_idid", (0.25e-14, 0.0)),
        (AMP.format("x12", "pmos") + "_idid", (0.0, 0.0)),
        (MUX.format("x0") + "_idid", (2e-14, 0.0)),
        (MUX.format("x1") + "_idid", (1e-14, 0.0)),
        (MUX.format("x2") + "_idid", (0.25e-14, 0.0)),
        ("onoise_n.xcore.xopen.xclamp0.xr.nr1_thermal", (2e-14, 0.0)),
        ("onoise_n.xcore.xopen.xclamp1.xr.nr1_thermal", (0.25e-14, 0.0)),
        ("onoise_n.xcore.xopen.xbias.xmb1.nsg13_hv_nmos_idid", (1e-14, 0.0)),
        ("onoise_n.xcore.xopen.xlspd.xn1.nsg13_hv_nmos_idid", (0.5e-14, 0.0)),
        ("onoise_rib_thermal", (2.25e-14, 0.0)),
    ]


@pytest.fixture
def project(tmp_path):
    """A copy of the case's signoff folder and a run folder built from the case files."""
    root = tmp_path / "project"
    shutil.copytree(CASES / "datasheet_root", root)
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    shutil.copy(CASES / "datasheet_values.csv", run / "spec" / "values.csv")
    shutil.copy(CASES / "datasheet_report.json", run / "report.json")
    both = (CASES / "datasheet_cells.spice").read_text()
    amp = both[both.index("* akeno_amp"):]
    cells = {"noise": both, "switch": both, "stability": both, "offset": both, "psrr": both, "op": amp,
             "op_crossings": amp, "ctrl_sim": "* The cells of bench ctrl_sim\n"}
    for bench, text in cells.items():
        for corner in ("tt", "ss_hot") if bench not in ("ctrl_sim", "op_crossings") else ("tt",):
            folder = run / "spec" / bench / corner
            folder.mkdir(parents=True)
            (folder / "cells.spice").write_text(text)
    for corner in ("tt", "ss_hot"):
        folder = run / "spec" / "noise" / corner
        shutil.copy(CASES / "datasheet_run.sp", folder / "run.sp")
        write_raw(folder / "noise_0.7.raw", decade_sweep(), sources())
        write_raw(folder / "noise_1.0.raw", decade_sweep(), sources())
        write_raw(folder / "noise_1.7.raw", decade_sweep(), sources(pair_channel=60.0 if corner == "ss_hot" else 20.0))
    return root, run


def lines_by_name(root, run):
    config = datasheet.configuration(root / "signoff" / "akeno.toml", root)
    pending = datasheet.read_pending(root / "signoff" / "pending")
    return {line.row.name: line for line in datasheet.rows_table(run, config, pending)}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_max_row_in_both_orders(order):
    row = datasheet.Row("settle", "akeno", True, max=1000)
    values = [(430.5, "tt", "schematic"), (569.2, "ss_hot", "schematic"), (453.0, "ss_cold", "schematic")][::order]
    assert datasheet.worst(row, values)[:2] == (569.2, "ss_hot")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_min_row_in_both_orders(order):
    row = datasheet.Row("phase_margin", "akeno", True, min=55)
    values = [(74.1, "tt", "layout"), (68.5, "ff_hot", "layout"), (82.7, "ss_hot", "layout")][::order]
    assert datasheet.worst(row, values)[:2] == (68.5, "ff_hot")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_two_sided_row_is_nearest_its_bound(order):
    row = datasheet.Row("offset_systematic", "akeno", False, min=-0.3, max=0.3)
    values = [(-0.18, "tt", "schematic"), (0.25, "ss_hot", "schematic")][::order]
    assert datasheet.worst(row, values)[:2] == (0.25, "ss_hot")
    beyond = [(-0.31, "ss_cold", "schematic"), (0.25, "ss_hot", "schematic")][::order]
    assert datasheet.worst(row, beyond)[:2] == (-0.31, "ss_cold")


def test_rows_of_the_known_run(project):
    lines = lines_by_name(*project)
    assert list(lines)[:8] == ["noise", "noise_pair_channel", "noise_pair_flicker", "noise_mirror", "settle",
                               "phase_margin", "model_noise", "logic_bench"]
    assert all(lines[name].row.locked for name in list(lines)[:8])
    assert not any(lines[name].row.locked for name in list(lines)[8:])

    assert (lines["settle"].worst, lines["settle"].at, lines["settle"].status) == ("569.2 ns", "ss_hot", "met")
    assert (lines["phase_margin"].worst, lines["phase_margin"].at) == ("68.5 deg", "ss_hot")
    assert (lines["noise_pair_channel"].worst, lines["noise_pair_channel"].at) == ("75.2 %", "ss_hot")
    assert lines["noise_pair_flicker"].worst == "11.5 %"
    assert lines["offset_systematic"].worst == "0.25 mV"
    assert lines["m1_headroom"].status == "missed; pending: unmet"
    assert lines["m1_saturation_sf_hot"].at == "own corner"
    assert lines["psrr_avss_1m"].status == "missed (stretch)"
    assert lines["model_noise"].status.startswith("not run; pending: the Verilog-A model")
    assert (lines["logic_bench"].view, lines["logic_bench"].at) == ("RTL", "")
    assert lines["settle"].view == "extracted (akeno_amp, akeno_mux)"
    assert lines["m1_headroom"].view == "extracted (akeno_amp)"


def test_missing_row_fails(project):
    root, run = project
    values = run / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True) if not line.startswith("settle,")))
    with pytest.raises(datasheet.DatasheetError, match="settle"):
        lines_by_name(root, run)
    output = run.parent / "tables.rst"
    assert datasheet.main([str(run), "--run", "abc1234", "--root", str(root), "--output", str(output)]) == 1
    assert not output.exists()


def test_row_of_another_configuration_fails(project):
    root, run = project
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text() + "wake,tt,0.62,us,schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="wake"):
        lines_by_name(root, run)


def test_missing_values_file_fails(project):
    root, run = project
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(datasheet.DatasheetError):
        lines_by_name(root, run)


@pytest.mark.parametrize("damage", ["header", "short", "word", "nan", "empty", "binary"])
def test_garbled_values_fail(project, damage):
    root, run = project
    values = run / "spec" / "values.csv"
    lines = values.read_text().splitlines()
    if damage == "header":
        lines[0] = "row,value,where,unit,netlist"
    elif damage == "short":
        lines[5] = "noise_pair_flicker,tt,9.1"
    elif damage == "word":
        lines[5] = "noise_pair_flicker,tt,nine,%,schematic"
    elif damage == "nan":
        lines[5] = "noise_pair_flicker,tt,nan,%,schematic"
    elif damage == "empty":
        lines = []
    values.write_text("\n".join(lines) + "\n" if lines else "")
    if damage == "binary":
        values.write_bytes(b"\xff\xfe\x00row")
    with pytest.raises(datasheet.DatasheetError):
        lines_by_name(root, run)


def test_view_mapping(tmp_path):
    both = (CASES / "datasheet_cells.spice").read_text()
    amp = both[both.index("* akeno_amp"):both.index("* akeno_clamp")]
    cases = {"both": both, "amp": amp + "* sg13g2_tiehi, extracted by Magic\n", "none": both.replace(", extracted by Magic", ""),
             "empty": "* The cells of bench ls_crossings\n"}
    for bench, text in cases.items():
        for corner in ("tt", "ss_hot"):
            (tmp_path / "spec" / bench / corner).mkdir(parents=True)
            (tmp_path / "spec" / bench / corner / "cells.spice").write_text(text)
    own = {"akeno_amp", "akeno_mux", "akeno_clamp"}
    assert datasheet.view(tmp_path, "both", {"schematic"}, own) == "extracted (akeno_amp, akeno_mux)"
    assert datasheet.view(tmp_path, "amp", {"layout"}, own) == "extracted (akeno_amp, kit cells)"
    assert datasheet.view(tmp_path, "none", {"schematic"}, own) == "schematic"
    assert datasheet.view(tmp_path, "empty", {"configured"}, own) == "schematic"
    assert datasheet.view(tmp_path, "ctrl_sim", {"configured"}, own) == "RTL"
    assert datasheet.view(tmp_path, "ctrl_flow", {"configured"}, own) == "flow"
    assert datasheet.view(tmp_path, "integration", {"configured"}, own) == "flow"
    assert datasheet.view(tmp_path, "rdy_arcs", {"configured"}, own) == "STA"
    assert datasheet.view(tmp_path, "model", {"configured"}, own) == "model"
    scan = datasheet.Row("model_scan", "akeno", True, figure="model.worst_err_mv")
    assert datasheet.view(tmp_path, scan.bench, {"configured"}, own) == "model"

    # the sign-off's layout column with no extraction in the runs, a bench without runs, runs that disagree
    with pytest.raises(datasheet.DatasheetError):
        datasheet.view(tmp_path, "none", {"layout"}, own)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.view(tmp_path, "absent", {"schematic"}, own)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.view(tmp_path, "model_scan", {"configured"}, own)
    (tmp_path / "spec" / "both" / "ss_hot" / "cells.spice").write_text(amp)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.view(tmp_path, "both", {"schematic"}, own)


def test_pending_reasons_are_shortened():
    assert datasheet.shorten("unmet: best 0.221 V at ss_hot (op bench); a wider M3 slowed the step") == "unmet"
    assert datasheet.shorten("the model is not built yet (stretch row model_scan, figure model.worst_err_mv); later") == "the model is not built yet"
    row = datasheet.Row("m1_headroom", "akeno", False)
    assert datasheet.pending_reason([("akeno:spec:m1_*", "unmet: x")], row) == "unmet: x"
    assert datasheet.pending_reason([("akeno_amp:spec:m1_headroom", "unmet: x"), ("akeno:lvs", "y")], row) is None


@pytest.mark.parametrize("louder", ["0.7", "1.7"])
def test_noise_budget_known_case(project, louder):
    root, run = project
    if louder == "0.7":
        for corner in ("tt", "ss_hot"):
            write_raw(run / "spec" / "noise" / corner / "noise_1.7.raw", decade_sweep(), sources(pair_channel=5.0))
    config = datasheet.configuration(root / "signoff" / "akeno.toml", root)
    budget = datasheet.noise_budget(run, config)
    assert list(budget) == ["tt", "ss_hot"]

    tt = budget["tt"]
    assert tt["level"] == "0.7"
    assert tt["vn"] == pytest.approx(500.0, rel=1e-4)
    assert 100 * tt["classes"]["pair_channel"] == pytest.approx(60.0, abs=1e-3)
    assert 100 * tt["classes"]["pair_flicker"] == pytest.approx(20.0, abs=1e-3)
    assert 100 * tt["classes"]["mirror"] == pytest.approx(8.0, abs=1e-3)
    assert 100 * tt["classes"]["rest"] == pytest.approx(12.0, abs=1e-3)
    assert 100 * tt["shares"]["mirror_resistors"] == pytest.approx(6.0, abs=1e-3)

    # input-referred power is the output's over the squared gain of 2
    labels = {label: key for key, (label, _) in tt["labels"].items()}
    assert 1e18 * tt["powers"][labels["mux, channel 0 switches"]] == pytest.approx(3e-14 / 4 * 1e18, rel=1e-4)
    assert 1e18 * tt["powers"][labels["pad 0 clamp and series resistor"]] == pytest.approx(0.5e4, rel=1e-4)
    assert 1e18 * tt["powers"][labels["M5, tail"]] == pytest.approx(0.25e4, rel=1e-4)
    assert 1e18 * tt["powers"][labels["level shifters"]] == pytest.approx(0.125e4, rel=1e-4)
    assert 1e18 * tt["powers"]["other"] == pytest.approx(2.25e-14 / 4 * 1e18, rel=1e-4)
    assert labels["amplifier dummies, layout only"] not in tt["powers"]

    hot = budget["ss_hot"]
    if louder == "1.7":
        assert hot["level"] == "1.7"
        assert 100 * hot["classes"]["pair_channel"] == pytest.approx(75.0, abs=1e-3)
        assert hot["vn"] == pytest.approx((160e-14 / 4) ** 0.5 * 1e9, rel=1e-4)
    else:
        assert hot["level"] == "0.7"
        assert 100 * hot["classes"]["pair_channel"] == pytest.approx(60.0, abs=1e-3)


def test_noise_budget_fails_without_a_part(project):
    root, run = project
    config = datasheet.configuration(root / "signoff" / "akeno.toml", root)
    quiet = [source for source in sources() if ".xlspd." not in source[0]]
    for level in ("0.7", "1.0", "1.7"):
        write_raw(run / "spec" / "noise" / "tt" / f"noise_{level}.raw", decade_sweep(), quiet)
    with pytest.raises(datasheet.DatasheetError, match="level shifters"):
        datasheet.noise_budget(run, config)


def test_tables_are_written(project):
    root, run = project
    output = run.parent / "tables.rst"
    assert datasheet.main([str(run), "--run", "abc1234", "--root", str(root), "--output", str(output)]) == 0
    text = output.read_text()
    first = text.splitlines()[0]
    assert first.startswith(".. Generated by tools/datasheet.py from the run folders ") and str(run) in first
    assert "Do not edit by hand" in first
    for key in ("rows", "noise"):
        assert text.index(f".. start of the {key}") < text.index(f".. end of the {key}")
    assert "sign-off run of abc1234 (signoff 1.6c), which printed SIGNOFF OPEN for signoff/akeno.toml" in text
    assert "   * - psrr_avss_1m (stretch)\n" in text
    assert "     - 1.5e+05 (60.0 %)\n" in text


def test_run_without_report_fails(project):
    root, run = project
    (run / "report.json").write_text("{\"name\": \"akeno\"")
    assert datasheet.main([str(run), "--run", "abc1234", "--root", str(root), "--output", str(run / "x.rst")]) == 1


def test_plots_fail_on_a_missing_curve(project, tmp_path):
    root, run = project
    output = tmp_path / "plots"
    assert plots.main([str(run), "--config", str(root / "signoff" / "akeno.toml"), "--run", "abc1234",
                       "--output", str(output)]) == 1
    assert not list(output.glob("*.png"))


def test_plots_refuse_a_garbled_curve(tmp_path):
    path = tmp_path / "psrr_avdd.txt"
    path.write_text(" frequency avdd_rejection_db\n 1e3 92.7\n 1e4 x\n")
    with pytest.raises(plots.PlotError):
        plots.curve(path, "avdd_rejection_db")
    path.write_text(" frequency avss_rejection_db\n 1e3 92.7\n 1e4 74.0\n")
    with pytest.raises(plots.PlotError):
        plots.curve(path, "avdd_rejection_db")
    path.write_text(" frequency avdd_rejection_db\n 1e3 92.7\n 1e4 nan\n")
    with pytest.raises(plots.PlotError):
        plots.curve(path, "avdd_rejection_db")
    path.write_text(" frequency avdd_rejection_db\n 1e3 92.7\n 1e4 74.0\n")
    frequency, value = plots.curve(path, "avdd_rejection_db")
    assert list(frequency) == [1e3, 1e4] and list(value) == [92.7, 74.0]


def test_noise_spectra_of_the_parts(tmp_path):
    frequency = decade_sweep(1e2, 1e6)
    path = write_raw(tmp_path / "noise.raw", frequency, sources())
    groups = {"pair": ["xamp.x0", "xamp.x1"], "mirror": ["xamp.x2", "xamp.x3", "xamp.x4", "xamp.x5"]}
    swept, parts = noise_split.spectra(*noise_split.read_raw(path), groups)
    assert sorted(parts) == ["mirror", "other", "pair_channel", "pair_flicker"]
    # input-referred: output power over the squared gain of 2, flicker falling as f^-1.15 from 10 kHz
    assert parts["pair_channel"] == pytest.approx(np.full(len(swept), 60e-14 / 4), rel=1e-6)
    assert parts["pair_flicker"] == pytest.approx(20e-14 / 4 * (swept / 1e4) ** -1.15, rel=1e-6)
    assert parts["mirror"] == pytest.approx(np.full(len(swept), 8e-14 / 4), rel=1e-6)
    assert parts["other"] == pytest.approx(np.full(len(swept), 12e-14 / 4), rel=1e-6)


def write_curve(path, names, columns):
    rows = [" ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


def test_plots_of_a_complete_run(project, tmp_path):
    root, run = project
    frequency = decade_sweep()
    total = np.sqrt(np.sum([power * (frequency / 1e4) ** slope for _, (power, slope) in sources()], axis=0)) / 2
    write_curve(run / "spec" / "noise" / "tt" / "noise_1.0.txt", ["frequency", "inoise_spectrum", "onoise_spectrum"],
                [frequency, total, 2 * total])
    ac = np.logspace(3, 8, 11)
    time = np.linspace(0, 3.8e-6, 381)
    for corner in ("tt", "ss_hot"):
        folder = run / "spec" / "psrr" / corner
        write_curve(folder / "psrr_avdd.txt", ["frequency", "avdd_rejection_db"], [ac, 90 - 10 * np.log10(ac / 1e3)])
        write_curve(folder / "psrr_avss.txt", ["frequency", "avss_rejection_db"], [ac, 80 - 10 * np.log10(ac / 1e3)])
        write_curve(folder / "response.txt", ["frequency", "response_db", "response_deg"], [ac, 0 * ac, -ac / 1e6])
        for level in ("0.7", "1.7"):
            write_curve(run / "spec" / "stability" / corner / f"stability_{level}.txt", ["frequency", "loop_db", "loop_deg"],
                        [ac, 80 - 20 * np.log10(ac / 1e3), -90 - ac / 1e6])
        for bench, target in (("switch", 1.7), ("wake", 1.0)):
            (run / "spec" / bench / corner).mkdir(parents=True, exist_ok=True)
            shutil.copy(run / "spec" / "noise" / corner / "cells.spice", run / "spec" / bench / corner / "cells.spice")
            out = np.where(time < 2.5e-6, 0.7, target)
            rdy = np.where((time > 2.25e-7) & ((time < 2.25e-6) | (time > 3.225e-6)), 1.2, 0.0)
            write_curve(run / "spec" / bench / corner / f"{bench}.txt", ["time", "v(out)", "v(rdy)"], [time, out, rdy])
    output = tmp_path / "plots"
    assert plots.main([str(run), "--config", str(root / "signoff" / "akeno.toml"), "--run", "abc1234",
                       "--output", str(output)]) == 0
    made = sorted(path.name for path in output.glob("*.png"))
    assert made == ["loop_gain.png", "noise.png", "psrr.png", "response.png", "switch.png", "wake.png"]
    assert all(0 < (output / name).stat().st_size < 60_000 for name in made)

    # a noise total that disagrees with its parts is refused
    write_curve(run / "spec" / "noise" / "tt" / "noise_1.0.txt", ["frequency", "inoise_spectrum", "onoise_spectrum"],
                [frequency, 2 * total, 4 * total])
    assert plots.main([str(run), "--config", str(root / "signoff" / "akeno.toml"), "--run", "abc1234",
                       "--output", str(output)]) == 1
