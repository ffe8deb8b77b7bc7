# ============================================================================
# test_datasheet.py: datasheet record, INL and missing parts
# ============================================================================
import numpy as np
import pytest

from tahfold import datasheet

VREFL = 0.95
VREFH = 1.59
LSB   = (VREFH - VREFL) / 64
RUN   = "sign-off run tests (synthetic)"


# ----------------------------------------------------------------------------
# Synthetic record
# ----------------------------------------------------------------------------
def ramp_rows(shift=None):
    """256 quarter-LSB samples from 0.125 LSB; shift moves one transition (code, LSB)."""
    rows = []
    for sample in range(datasheet.RAMP_CODES):
        position = 0.125 + 0.25 * sample
        code = int(np.floor(position))
        if shift and code == shift[0] and position - code < shift[1]:
            code -= 1
        rows.append({"sample": sample, "vin_v": f"{VREFL + position * LSB:.6f}", "vrefl_v": VREFL,
                     "vrefh_v": VREFH, "code": code})
    return rows


def histogram_text(rows):
    hits = np.bincount([row["code"] for row in rows], minlength=64)
    dnl = hits / 4.0 - 1.0
    lines = ["code,hits,dnl_lsb"] + [f"{code},{hits[code]},{'' if code in (0, 63) else f'{dnl[code]:.3f}'}"
                                     for code in range(64)]
    return "\n".join(lines) + "\n"


def write_record(record, spectra=False, noise=True, rows=None, missing="0", status="met on the schematic"):
    rows = rows or ramp_rows()
    put = datasheet.write_record_file
    put(record / "values.csv", RUN, "row,where,value,unit,netlist\n"
        f"missing_codes_200,tt,{missing},,schematic\ncrossing_sigma,tt sample 1,0.25,LSB,configured\n"
        "crossing_sigma,tt sample 2,0.2,LSB,configured\ncrossing_sigma,tt sample 3,0.3,LSB,configured\n")
    put(record / "table.md", RUN, "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
        "|---|---|---|---|---|---|---|---|\n"
        f"| Missing codes, 200 MS/s ramp | at most 0 | {missing} |  | tt | {missing} | {missing} | {status} |\n",
        "html")
    put(record / "run.csv", RUN, "key,value\nschematic_cells,clock_driver track_hold latch\n")
    for mode in datasheet.MODES:
        put(record / f"ramp_{mode}_codes.csv", RUN, datasheet.csv_text(list(rows[0]), rows))
        put(record / f"ramp_{mode}_histogram.csv", RUN, histogram_text(rows))
    crossings = [{"sample": sample, "mode": mode, "transition": transition, "error_lsb": 0.01 * sample}
                 for sample in (1, 2) for mode in datasheet.MODES for transition in range(1, 64)]
    put(record / "crossings.csv", RUN, datasheet.csv_text(["sample", "mode", "transition", "error_lsb"], crossings))
    if spectra:
        for mode in datasheet.MODES:
            put(record / f"spectrum_tt_{mode}.csv", RUN, "bin,dBFS\n" + "".join(f"{b},{-80 + (b == 127) * 80}\n"
                                                                             for b in range(2048)))
    if noise:
        put(record / "noise.csv", "signoff sim run noise (synthetic)",
            "corner,th_noise_uv,th_ktc_uv,th_hold_pf,folder_noise_200_uv,folder_noise_50_uv\n"
            "tt,35.00,35.50,3.30,280.00,240.00\n")


# ----------------------------------------------------------------------------
# INL from the recorded codes
# ----------------------------------------------------------------------------
def test_ideal_ramp_has_no_transition_error():
    assert np.nanmax(np.abs(datasheet.transition_errors(ramp_rows()))) == pytest.approx(0, abs=1e-4)


@pytest.mark.parametrize("late", [0.25, 0.5])
def test_late_transition_reads_its_shift(late):
    errors = datasheet.transition_errors(ramp_rows(shift=(20, late)))
    assert errors[19] == pytest.approx(late, abs=1e-4)
    assert np.count_nonzero(np.abs(errors) > 1e-4) == 1


def test_inl_sign_follows_the_reference_line():
    rows = ramp_rows()
    for row in rows:
        row["vrefl_v"] = VREFL + 0.5 * LSB
        row["vrefh_v"] = VREFH + 0.5 * LSB
    errors = datasheet.transition_errors(rows)
    assert np.nanmax(np.abs(errors + 0.5)) == pytest.approx(0, abs=1e-4)


# ----------------------------------------------------------------------------
# Record and datasheet
# ----------------------------------------------------------------------------
def test_datasheet_from_record_without_spectra(tmp_path):
    write_record(tmp_path / "record")
    data = datasheet.load_record(tmp_path / "record")
    datasheet.write_datasheet(data, tmp_path)
    text = (tmp_path / "datasheet.md").read_text()
    assert "model spectra and SNDR figures are not yet available" in text
    assert not list(tmp_path.glob("datasheet_spectrum_*.png"))
    assert "0.2 to 0.3" in text
    assert "35.0 (0.0035)" in text
    assert "speed-change testbench has not been run yet" in text
    for name in ("datasheet_linearity.png", "datasheet_histogram.png", "datasheet_crossings.png"):
        assert (tmp_path / name).stat().st_size < 100_000


def test_spectra_are_drawn_when_recorded(tmp_path):
    write_record(tmp_path / "record", spectra=True)
    (tmp_path / "datasheet_spectrum_ff_hot_50.png").write_bytes(b"stale")
    datasheet.write_datasheet(datasheet.load_record(tmp_path / "record"), tmp_path)
    assert sorted(path.name for path in tmp_path.glob("datasheet_spectrum_*.png")) == [
        "datasheet_spectrum_tt_200.png", "datasheet_spectrum_tt_50.png"]
    assert "holds no model spectrum" not in (tmp_path / "datasheet.md").read_text()


def test_every_pending_item_is_listed(tmp_path):
    write_record(tmp_path / "record")
    datasheet.write_datasheet(datasheet.load_record(tmp_path / "record"), tmp_path)
    text = (tmp_path / "datasheet.md").read_text()
    for key, _ in datasheet.load_pending():
        assert f"| {key} |" in text


def test_missing_record_fails(tmp_path, capsys):
    status = datasheet.main(["build", "--run", str(tmp_path / "none"), "--record", str(tmp_path / "record"),
                             "--doc", str(tmp_path), "--noise", str(tmp_path / "none"),
                             "--speed", str(tmp_path / "none"), "--blocks", str(tmp_path / "none"),
                             "--signoff", str(tmp_path / "none")])
    assert status == 1
    assert "no record" in capsys.readouterr().err


def test_record_file_without_its_header_fails(tmp_path):
    write_record(tmp_path / "record")
    path = tmp_path / "record" / "crossings.csv"
    path.write_text(path.read_text().split("\n", 1)[1])
    with pytest.raises(datasheet.DatasheetError, match="generator"):
        datasheet.load_record(tmp_path / "record")


def test_short_ramp_record_fails(tmp_path):
    write_record(tmp_path / "record")
    path = tmp_path / "record" / "ramp_50_codes.csv"
    path.write_text("\n".join(path.read_text().splitlines()[:-3]) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="253 codes"):
        datasheet.load_record(tmp_path / "record")


def test_incomplete_run_fails(tmp_path, capsys):
    run = tmp_path / "run" / "spec"
    (run / "ramp_200" / "tt").mkdir(parents=True)
    (run / "table.md").write_text("| Row |\n")
    status = datasheet.main(["record", "--run", str(run), "--record", str(tmp_path / "record"),
                             "--noise", str(tmp_path / "none"), "--speed", str(tmp_path / "none")])
    assert status == 1
    assert "not a complete run" in capsys.readouterr().err


def test_noise_log_without_a_figure_fails(tmp_path):
    folder = tmp_path / "noise"
    (folder / "tt").mkdir(parents=True)
    (folder / "tt" / "run.log").write_text("th_noise_uv = 3.5e+01\nfolder_noise_200_uv = 2.8e+02\n")
    with pytest.raises(datasheet.DatasheetError, match="folder_noise_50_uv"):
        datasheet.record_noise([folder], tmp_path / "record")


def test_speed_figures_come_from_the_post_log(tmp_path):
    folder = tmp_path / "ss_cold"
    folder.mkdir()
    (folder / "run.log").write_text("Note: Simulation executed from .control section\n")
    (folder / "post.log").write_text("recovery_to_50_cycles = 3\nrecovery_to_200_cycles = 17\n"
                                     "invalid_before_change = 0\nsamples = 117\n"
                                     "gate_settling_ns = 460.00\namplitude_settling_ns = 215.50\n")
    assert datasheet.record_speed([folder], tmp_path / "record")
    run, body = datasheet.read_record_file(tmp_path / "record" / "speed.csv")
    assert "ss_cold" in run
    assert datasheet.csv_rows(body) == [{"corner": "ss_cold", "recovery_to_50_cycles": "3",
                                         "recovery_to_200_cycles": "17", "invalid_before_change": "0",
                                         "gate_settling_ns": "460", "amplitude_settling_ns": "215.5"}]


def results_row(text, about):
    line = next(line for line in text.splitlines() if line.startswith(f"| {about} |"))
    return [cell.strip() for cell in line.strip("|").split("|")]


def test_range_is_smallest_to_largest_sample(tmp_path):
    write_record(tmp_path / "record")
    datasheet.write_datasheet(datasheet.load_record(tmp_path / "record"), tmp_path)
    row = results_row((tmp_path / "datasheet.md").read_text(),
                      "Sigma of the fine zero-crossing positions, before trim")
    assert row[3] == "0.2 to 0.3"
    assert row[6] == "extracted"


def test_failing_row_is_not_met_and_open(tmp_path):
    write_record(tmp_path / "record", missing="1", status="not met")
    datasheet.write_datasheet(datasheet.load_record(tmp_path / "record"), tmp_path)
    text = (tmp_path / "datasheet.md").read_text()
    row = results_row(text, "Missing codes, 200 MS/s ramp")
    assert row[3] == "1"
    assert row[7] == "not met"
    assert "| tahfoldadc:spec:missing_codes_200 | not met |" in text


def test_negative_inl_reads_its_magnitude(tmp_path):
    rows = ramp_rows()
    for row in rows:
        if row["code"] == 19 and float(row["vin_v"]) > VREFL + 19.6 * LSB:
            row["code"] = 20
    assert np.nanmin(datasheet.transition_errors(rows)) == pytest.approx(-0.5, abs=1e-4)
    write_record(tmp_path / "record", rows=rows)
    datasheet.write_datasheet(datasheet.load_record(tmp_path / "record"), tmp_path)
    assert "| Largest INL, 200 MS/s | 0.50 LSB |" in (tmp_path / "datasheet.md").read_text()


# ----------------------------------------------------------------------------
# Layout record
# ----------------------------------------------------------------------------
def write_reports(root, skip=None):
    area = {"folding_core": 1000.0, "ladder": 200.0, "bias": 300.0, "preamp": 10.0, "track_hold": 40.0,
            "clock_driver": 30.0, "latch": 5.0}
    for name, cells in datasheet.DRAWN.items():
        if name == skip:
            continue
        figures = {f"{cell}.area_um2": area[cell] for cell in cells}
        figures.update({f"{cell}.wiring_fF": 1.0 for cell in cells})
        (root / name).mkdir(parents=True)
        (root / name / "report.json").write_text(datasheet.json.dumps({"figures": figures}))


def write_blocks(root):
    for block, bench, name, _ in datasheet.BLOCK_FIGURES:
        for netlist, value in (("extracted", 2.0), ("schematic", 1.0)):
            run = root / f"{block}_{netlist}" / "spec" / bench / "tt"
            run.mkdir(parents=True, exist_ok=True)
            with open(run / "run.log", "a") as log:
                log.write(f"{name} = {value}\n")


def test_layout_section_sums_the_blocks(tmp_path):
    write_record(tmp_path / "record")
    write_reports(tmp_path / "signoff")
    write_blocks(tmp_path / "blocks")
    datasheet.record_areas(tmp_path / "signoff", tmp_path / "record")
    datasheet.record_blocks([tmp_path / "blocks"], tmp_path / "record")
    datasheet.write_datasheet(datasheet.load_record(tmp_path / "record"), tmp_path)
    text = (tmp_path / "datasheet.md").read_text()
    assert "| converter, estimate |  | 1855 |  |" in text
    assert "| Latch: decision with 1 mV (ps) | 1 | 2 |" in text


def test_areas_of_part_of_the_blocks_fail(tmp_path):
    write_reports(tmp_path / "signoff", skip="latch")
    with pytest.raises(datasheet.DatasheetError, match="latch"):
        datasheet.record_areas(tmp_path / "signoff", tmp_path / "record")


def test_block_run_without_a_log_fails(tmp_path):
    write_blocks(tmp_path / "blocks")
    for log in (tmp_path / "blocks" / "latch_schematic").rglob("run.log"):
        log.unlink()
    with pytest.raises(datasheet.DatasheetError, match="latch_schematic"):
        datasheet.record_blocks([tmp_path / "blocks"], tmp_path / "record")
