import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import run_model  # noqa: E402

CASES = Path(__file__).parent / "cases"
LSB_MV = 6.25


ideal_parameters = run_model.ideal_parameters


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is missing")
    return run_model.build_model(tmp_path_factory.mktemp("model"))


def codes(model, tmp_path, parameters, inputs_mv, trim_code=4):
    path = tmp_path / "parameters.txt"
    run_model.write_parameters(parameters, path)
    return [code for _, code in run_model.convert(model, path, inputs_mv, trim_code, tmp_path, "run")]


def ideal_code(level_mv):
    return min(511, max(0, math.floor(level_mv / LSB_MV) + 256))


def test_ideal_parameters_give_the_ideal_quantiser(model, tmp_path):
    inputs = [LSB_MV * (code - 256 + 0.5) for code in range(0, 512, 7)] + [-1700.0, 1700.0, 0.1, -0.1]
    assert codes(model, tmp_path, ideal_parameters(), inputs) == [ideal_code(level) for level in inputs]


def test_comparator_offset_moves_the_phase_1_thresholds(model, tmp_path):
    # a 3 mV offset moves the threshold at 0 V up by 3 mV, so +1 mV reads code 255, and the 400 mV
    # threshold likewise; with the sign swapped, -1 mV reads 256
    inputs = [1.0, 401.0, -1.0, 399.0]
    assert codes(model, tmp_path, ideal_parameters(comparator_offset_v=0.003), inputs) == [255, 319, 255, 319]
    assert codes(model, tmp_path, ideal_parameters(comparator_offset_v=-0.003), inputs) == [256, 320, 256, 320]


def test_ladder_level_of_the_trim_code_in_use(model, tmp_path):
    # code 3's phase-1 level 5 mV lower at trim 6 alone moves the -400 mV threshold down by 5 mV
    parameters = ideal_parameters(first_level_t6_3=-0.405)
    assert codes(model, tmp_path, parameters, [-403.0], trim_code=6) == [192]
    assert codes(model, tmp_path, parameters, [-403.0], trim_code=5) == [191]


def test_each_arrangement_serves_its_own_phases(model, tmp_path):
    # The same level in the arrangement of phases 2 and 3 leaves the phase-1 threshold, and moves
    # phase 2's threshold of code 3 from -400 to -405 mV. 250.3 mV leaves phase 2 with -402.4 mV,
    # which then reaches code 3, and reads 295 in place of 296.
    phases_2_and_3 = ideal_parameters(level_t6_3=-0.405)
    phase_1 = ideal_parameters(first_level_t6_3=-0.405)
    assert codes(model, tmp_path, phases_2_and_3, [-403.0, 250.3], trim_code=6) == [191, 295]
    assert codes(model, tmp_path, phase_1, [-403.0, 250.3], trim_code=6) == [192, 296]


def test_residue_gain_error_shows_in_the_fine_codes(model, tmp_path):
    # with a residue gain of 7.9, phase 2 falls short by 1.25 %: 395 mV of phase-1 residue reads as
    # 390 mV in place of 395 mV, one fine code lower
    assert codes(model, tmp_path, ideal_parameters(), [395.0]) == [319]
    assert codes(model, tmp_path, ideal_parameters(transfer_gain_1=7.9), [395.0]) == [318]


@pytest.mark.parametrize("offset_v, level_mv, ideal, moved", [(0.003, 393.0, 318, 319), (-0.003, 394.5, 319, 318)])
def test_sample_offset_moves_the_held_residue(model, tmp_path, offset_v, level_mv, ideal, moved):
    # 3 mV added to the first residue is 0.48 LSB at the input
    assert codes(model, tmp_path, ideal_parameters(), [level_mv]) == [ideal]
    assert codes(model, tmp_path, ideal_parameters(sample_offset_1_v=offset_v), [level_mv]) == [moved]
    assert codes(model, tmp_path, ideal_parameters(sample_offset_2_v=offset_v), [level_mv]) == [ideal]


def test_terms_of_the_second_path_act_in_phase_3(model, tmp_path):
    # 256 mV leaves phase 2 with a residue of 352 mV and phase 3 with -1.216 V, 16 mV below the
    # threshold of code 1; a second-path gain of 7.95 or a step 20 mV higher crosses it, a step 20 mV
    # lower does not, and a first-path step 4 mV lower crosses it through phase 2's residue
    assert codes(model, tmp_path, ideal_parameters(), [256.0]) == [296]
    assert codes(model, tmp_path, ideal_parameters(transfer_gain_2=7.95), [256.0]) == [297]
    assert codes(model, tmp_path, ideal_parameters(transfer_offset_2_v=1.62), [256.0]) == [297]
    assert codes(model, tmp_path, ideal_parameters(transfer_offset_2_v=1.58), [256.0]) == [296]
    assert codes(model, tmp_path, ideal_parameters(transfer_offset_1_v=1.596), [256.0]) == [297]


def test_the_trace_holds_the_sampled_residue(model, tmp_path):
    path = tmp_path / "parameters.txt"
    trace_file = tmp_path / "trace.txt"
    run_model.write_parameters(ideal_parameters(sample_gain_1=0.99, sample_offset_1_v=0.002), path)
    run_model.convert(model, path, [-8.455], 4, tmp_path, "run", trace_file)
    reads = run_model.trace.model_reads(trace_file.read_text())
    assert reads[3] == pytest.approx(0.99 * 0.391545 + 0.002, abs=1e-6)


def test_missing_parameter_fails(model, tmp_path):
    parameters = ideal_parameters()
    del parameters["comparator_offset_v"]
    with pytest.raises(run_model.BenchError):
        codes(model, tmp_path, parameters, [0.0])


@pytest.mark.parametrize("name", ["first_level_t2_5", "level_t2_6"])
def test_missing_level_of_the_trim_code_fails(model, tmp_path, name):
    # 300 mV tries code 5 in phase 1 and code 6 in phase 3
    parameters = ideal_parameters()
    del parameters[name]
    assert codes(model, tmp_path, parameters, [3.0], trim_code=3) == [256]
    with pytest.raises(run_model.BenchError):
        codes(model, tmp_path, parameters, [300.0], trim_code=2)


def test_unknown_parameter_fails(model, tmp_path):
    with pytest.raises(run_model.BenchError):
        codes(model, tmp_path, ideal_parameters(ota_gian=1.0), [0.0])


def test_ladder_levels_are_read_for_every_trim_code():
    ladder = run_model.parse_ladder((CASES / "model_ladder_run.log").read_text())
    assert sorted(ladder) == list(range(8))
    assert ladder[3]["levels"][3] == pytest.approx(-0.400156)
    assert ladder[3]["first_levels"][3] == pytest.approx(-0.403117)
    assert ladder[3]["first_step_v"] == pytest.approx(1.59992)
    assert ladder[7]["gain"] == pytest.approx(7.99572, abs=1e-4)


def test_garbled_ladder_line_fails():
    # trim 3's phase-1 line has lost its mid-scale level
    with pytest.raises(run_model.BenchError, match="phase-1 levels"):
        run_model.parse_ladder((CASES / "model_ladder_garbled.log").read_text())


def test_figures_and_errors_of_a_run():
    assert run_model.parse_figures("gain_db = 107.3\nother text\nunity_gain_hz =  4.2e6\nerror_lsb = 0\n") == {
        "gain_db": 107.3, "unity_gain_hz": 4.2e6, "error_lsb": 0.0}
    with pytest.raises(run_model.BenchError):
        run_model.parse_figures("gain_db = 107.3\nerror: the cmfb did not settle to vcm within 60 us\n")


def test_trim_header_moves_temperature_and_supplies(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* slow_cold\n.lib models mos_ss\n.option seed=3\n.temp -40\n.param vdd=3.0\n.param vddd=1.08\n")
    text = run_model.trim_header(header, tmp_path).read_text()
    assert ".temp 27\n" in text and ".param vdd=3.3\n" in text and ".param vddd=1.2\n" in text
    assert "mos_ss" in text and "seed=3" in text and "-40" not in text


def test_header_without_temperature_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=3.0\n.param vddd=1.08\n")
    with pytest.raises(run_model.BenchError):
        run_model.trim_header(header, tmp_path)


def trim_ladder(centre, **changes):
    # level 3 raised by 3 mV a trim code above the centre narrows code 255 by 0.48 LSB a code,
    # so only the centre spans two LSB with code 256
    parameters = ideal_parameters(**changes)
    for trim_code in range(8):
        parameters[f"first_level_t{trim_code}_3"] = -0.4 + 0.003 * (trim_code - centre)
    return parameters


@pytest.mark.parametrize("centre", [2, 5])
def test_trim_pick_finds_the_code_that_spans_two_lsb(model, tmp_path, centre):
    path = tmp_path / "parameters.txt"
    run_model.write_parameters(trim_ladder(centre), path)
    assert run_model.pick_trim(model, path, tmp_path) == centre

    # the fine ramp reads both edges of the centre code to LSB/32
    ramp = [(float(level), int(code)) for trim_code, level, code in
            (line.split() for line in (tmp_path / "trim_ramps.txt").read_text().splitlines()) if int(trim_code) == centre]
    lower, upper = run_model.trim.edges(ramp)
    assert lower == pytest.approx(-LSB_MV, abs=LSB_MV / 32)
    assert upper == pytest.approx(LSB_MV, abs=LSB_MV / 32)


def test_trim_pick_fails_when_the_edges_lie_outside_the_search(model, tmp_path):
    # a 450 mV decision offset puts code 255 above the +/-400 mV search
    path = tmp_path / "parameters.txt"
    run_model.write_parameters(trim_ladder(3, comparator_offset_v=0.45), path)
    with pytest.raises(run_model.trim.RecordError):
        run_model.pick_trim(model, path, tmp_path)


def test_trace_reads_the_first_conversion_at_the_bench_cycles(model, tmp_path):
    # -8.455 mV: phase 1 reads u, then u + 0.8 V and u + 0.4 V at codes 2 and 3, which hold as the
    # first residue; phase 2 starts from 1.6 V - 8 r at code 4
    path = tmp_path / "parameters.txt"
    trace_file = tmp_path / "trace.txt"
    run_model.write_parameters(ideal_parameters(), path)
    run_model.convert(model, path, [-8.455, 300.0], 4, tmp_path, "run", trace_file)
    reads = run_model.trace.model_reads(trace_file.read_text())
    residue = 0.391545
    assert reads[:5] == pytest.approx([-0.008455, 0.791545, residue, residue, 1.6 - 8 * residue], abs=1e-6)


def test_transition_levels_of_the_ideal_model_to_a_hundredth_of_an_lsb(model, tmp_path):
    path = tmp_path / "parameters.txt"
    run_model.write_parameters(ideal_parameters(), path)
    edges, resolution = run_model.transition_levels(model, path, 4, tmp_path)
    ideal = [LSB_MV * (code - 256) for code in range(1, 512)]
    assert resolution == pytest.approx(LSB_MV / 128)
    assert max(abs(edge - want) for edge, want in zip(edges, ideal)) <= 0.01 * LSB_MV


def test_transition_levels_follow_a_moved_threshold(model, tmp_path):
    # code 3's level 2 mV low moves the -400 mV threshold, the lower edge of code 192, down by 2 mV
    # and leaves the edges beside it; with the sign swapped it moves up
    for shift_v in (-0.002, 0.002):
        path = tmp_path / "parameters.txt"
        run_model.write_parameters(ideal_parameters(first_level_t4_3=-0.4 + shift_v), path)
        edges, _ = run_model.transition_levels(model, path, 4, tmp_path)
        assert edges[191] == pytest.approx(-400.0 + shift_v * 1000, abs=0.01 * LSB_MV)
        assert edges[190] == pytest.approx(-406.25, abs=0.01 * LSB_MV)


def test_transition_levels_count_codes_beyond_the_ramp_as_missing(model, tmp_path):
    # a phase-1 step of 1.5 V against 1.6 V scales the input by 15/16, so each code is 6.667 mV wide:
    # codes 1 to 14 lie below the ramp's start at -1610 mV and codes 498 to 511 above its end
    path = tmp_path / "parameters.txt"
    run_model.write_parameters(ideal_parameters(first_step_v=1.5), path)
    edges, resolution = run_model.transition_levels(model, path, 4, tmp_path)
    result = run_model.measure.from_edges([math.nan] + edges, resolution)
    assert result.missing == list(range(1, 14)) + list(range(498, 511))
    assert edges[299] == pytest.approx(44 * LSB_MV * 16 / 15, abs=0.01 * LSB_MV)

    # a step of 1.7 V narrows the range, and every code lies on the ramp
    run_model.write_parameters(ideal_parameters(first_step_v=1.7), path)
    edges, resolution = run_model.transition_levels(model, path, 4, tmp_path)
    assert run_model.measure.from_edges([math.nan] + edges, resolution).missing == []


def test_split_effect_refers_each_path_to_the_input():
    ideal = run_model.ideal_parameters()
    terms = {name: value for name, value in ideal.items() if name.startswith(("sample_", "transfer_"))}
    assert run_model.split_effect(terms, terms) == 0.0

    # 1 mV on the first transfer's offset is 1/8 mV at the input, 0.02 LSB; on the second, 1/64 mV
    moved = terms | {"transfer_offset_1_v": terms["transfer_offset_1_v"] + 0.001}
    assert run_model.split_effect(terms, moved) == pytest.approx(0.02)
    moved = terms | {"transfer_offset_2_v": terms["transfer_offset_2_v"] - 0.001}
    assert run_model.split_effect(moved, terms) == pytest.approx(0.0025)

    # a sample gain 0.1 % high moves a 0.4 V residue by 0.4 mV, 3.2 mV at the next input, 0.064 LSB
    moved = terms | {"sample_gain_1": 1.001}
    assert run_model.split_effect(terms, moved) == pytest.approx(0.064)


def test_nominal_header_drops_the_mismatch_libraries(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerMOShv.lib mos_tt_mismatch\n.lib /kit/cornerCAP.lib cap_typ_mismatch\n"
                      ".lib /kit/cornerDIO.lib dio_tt\n.option seed=4\n")
    path, mismatched = run_model.nominal_header(header, tmp_path, "plain.spice")
    assert mismatched
    assert path.read_text() == (".lib /kit/cornerMOShv.lib mos_tt\n.lib /kit/cornerCAP.lib cap_typ\n"
                                ".lib /kit/cornerDIO.lib dio_tt\n.option seed=4\n")
    _, again = run_model.nominal_header(path, tmp_path, "twice.spice")
    assert not again


def test_block_run_replaces_options_or_fails(tmp_path):
    # a deck with no such option fails before ngspice runs
    with pytest.raises(run_model.BenchError, match="no option"):
        run_model.block_run("ladder", "ladder", tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path,
                            options={"xtrtol": 20})


def fake_conversions(monkeypatch, tmp_path, stops):
    """block_run standing in for ngspice: the first `stops` runs stop with "timestep too small"."""
    runs = []

    def block_run(bench, name, header, netlist, folder, parameters=None, defines=None, levels_above="", options=None):
        runs.append((name, options))
        (folder / name).mkdir(parents=True, exist_ok=True)
        if len(runs) <= stops:
            (folder / name / "run.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 3.5e-06\n")
            raise run_model.BenchError(f"{name}: ngspice exited with 1")
        (folder / name / "run.log").write_text("code = 256\n")
        return "code = 256\n"

    monkeypatch.setattr(run_model, "block_run", block_run)
    monkeypatch.setattr(run_model, "converter_levels", lambda folder: "")
    settings = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    return runs, lambda: run_model.transistor_conversion(settings, tmp_path, 2, 3.125)


def test_a_stopped_conversion_runs_again_at_each_tighter_tolerance(monkeypatch, tmp_path, capsys):
    runs, conversion = fake_conversions(monkeypatch, tmp_path, 2)
    assert conversion() == "code = 256\n"
    assert runs == [("transistors", None), ("transistors_xtrtol35", {"xtrtol": 35}),
                    ("transistors_xtrtol20", {"xtrtol": 20})]
    assert capsys.readouterr().out.count("runs again") == 2


def test_a_conversion_that_stops_at_every_tolerance_fails(monkeypatch, tmp_path):
    runs, conversion = fake_conversions(monkeypatch, tmp_path, 4)
    with pytest.raises(run_model.BenchError, match="every truncation tolerance"):
        conversion()
    assert len(runs) == 4


def test_a_conversion_that_fails_otherwise_is_not_run_again(monkeypatch, tmp_path):
    runs = []

    def block_run(bench, name, header, netlist, folder, *arguments):
        runs.append(name)
        (folder / name).mkdir(parents=True, exist_ok=True)
        (folder / name / "run.log").write_text("Error: singular matrix\n")
        raise run_model.BenchError(f"{name}: ngspice exited with 1")

    monkeypatch.setattr(run_model, "block_run", block_run)
    monkeypatch.setattr(run_model, "converter_levels", lambda folder: "")
    with pytest.raises(run_model.BenchError):
        run_model.transistor_conversion({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n"}, tmp_path, 2, 3.125)
    assert runs == ["transistors"]
