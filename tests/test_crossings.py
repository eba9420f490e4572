# ----------------------------------------------------------------------------
# test_crossings.py : tests of the crossings runner and record
# ----------------------------------------------------------------------------

import os
import stat

import pytest

from moiret import MeasureError, crossings
from moiret.crossings import Bound, Job, Run

FLIP = crossings.FIGURES["writeflip"]
BOUNDS = {"writeflip.write_flip_ps": [Bound("write_flip", high=1000)],
          "rsnm.rsnm_mv": [Bound("read_snm", low=90)],
          "leakage.array_leakage_ua": [Bound("array_leakage", high=1, stretch=True)]}


def flip_run(name, worst, one=None, zero=None):
    return Run(name, {"write_flip_ps": [worst],
                      "write_flip_1_ps": [one if one is not None else worst],
                      "write_flip_0_ps": [zero if zero is not None else worst]})


# ----------------------------------------------------------------------------
# Figures from logs
# ----------------------------------------------------------------------------

def test_parse_figures_reads_names_and_values():
    text = ("No. of Data Rows : 332\n"
            "so_end              =  1.619894e+00\n"
            "write_flip_ps = 206.707\n"
            "pulse code 15 : 2033.18 ps, set delay 94.0238 ps\n"
            "q_held = 1\n"
            "q_held = 0\n")
    found = crossings.parse_figures(text)
    assert found["so_end"] == [pytest.approx(1.619894)]
    assert found["write_flip_ps"] == [pytest.approx(206.707)]
    assert found["q_held"] == [1.0, 0.0]
    assert "pulse" not in found


def test_parse_figures_skips_garbled_values():
    found = crossings.parse_figures("t_off_ps = 3.6.5\nstep_ps = nan\nrsnm_mv = -\n")
    assert found == {}


def test_error_lines_found():
    text = "ok\nError: measure  q_cross  when(WHEN) : out of interval\nwriteflip: FAILED, the cell did not flip\n"
    assert len(crossings.error_lines(text)) == 2
    assert crossings.error_lines("write_flip_ps = 200\n") == []


# ----------------------------------------------------------------------------
# Bounds
# ----------------------------------------------------------------------------

def test_worst_of_upper_bound_in_both_orders():
    bound = Bound("write_flip", high=1000)
    assert bound.worst([200.0, 450.0]) == 450.0
    assert bound.worst([450.0, 200.0]) == 450.0


def test_worst_of_lower_bound_in_both_orders():
    bound = Bound("read_snm", low=90)
    assert bound.worst([95.0, 210.0]) == 95.0
    assert bound.worst([210.0, 95.0]) == 95.0


def test_worst_of_window_is_furthest_out():
    bound = Bound("trim_ratio", low=1.2, high=2.5)
    assert bound.worst([1.1, 2.7]) == 2.7
    assert bound.worst([2.7, 1.1]) == 2.7
    assert bound.worst([1.0, 2.6]) == 1.0


def test_bound_holds_at_its_edges_only():
    bound = Bound("write_flip", high=1000)
    assert bound.holds(1000)
    assert not bound.holds(1000.5)
    assert not Bound("read_snm", low=90).holds(-90)


# ----------------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------------

def test_judge_met_shows_worst_sample():
    job = Job("mismatch", "writeflip", "fs_cold", samples=2)
    for runs in ([flip_run("s1", 300), flip_run("s2", 600)], [flip_run("s2", 600), flip_run("s1", 300)]):
        status, texts, message = crossings.judge(job, runs, BOUNDS)
        assert status == "met"
        assert texts[0] == "write_flip_ps 600 (at most 1000)"
        assert message == ""


def test_judge_catches_a_doubled_flip_time():
    job = Job("block", "writeflip", "fs_cold")
    status, _, message = crossings.judge(job, [flip_run("fs_cold", 1200)], BOUNDS)
    assert status == "missed"
    assert "write_flip_ps 1200" in message


def test_judge_lower_bound_sign():
    job = Job("block", "rsnm", "sf_cold")
    assert crossings.judge(job, [Run("sf_cold", {"rsnm_mv": [120.0]})], BOUNDS)[0] == "met"
    assert crossings.judge(job, [Run("sf_cold", {"rsnm_mv": [-120.0]})], BOUNDS)[0] == "missed"


def test_judge_stretch_miss_is_kept_apart():
    job = Job("block", "leakage", "ff_hot_low")
    status, _, message = crossings.judge(job, [Run("ff_hot_low", {"array_leakage_ua": [2.0]})], BOUNDS)
    assert status == "met, stretch missed"
    assert "array_leakage" in message


def test_judge_missing_figure_fails():
    job = Job("block", "writeflip", "fs_cold")
    run = Run("fs_cold", {"write_flip_1_ps": [200.0], "write_flip_0_ps": [210.0]})
    status, texts, message = crossings.judge(job, [run], BOUNDS)
    assert status == "failed"
    assert texts == []
    assert "printed no write_flip_ps" in message


def test_judge_missing_sample_fails():
    job = Job("mismatch", "writeflip", "fs_cold", samples=30)
    status, _, message = crossings.judge(job, [flip_run("s1", 200)], BOUNDS)
    assert status == "failed"
    assert "1 runs of 30" in message


def test_judge_error_line_fails_even_with_figures():
    job = Job("block", "writeflip", "fs_cold")
    run = flip_run("fs_cold", 200)
    run.errors = ["writeflip: FAILED, the cell did not flip in the write of 1"]
    status, _, message = crossings.judge(job, [run], BOUNDS)
    assert status == "failed"
    assert "did not flip" in message


def test_judge_unbounded_figure_shows_range():
    job = Job("mismatch", "writeflip", "fs_cold", samples=2)
    runs = [flip_run("s1", 300, one=300, zero=150), flip_run("s2", 400, one=250, zero=400)]
    _, texts, _ = crossings.judge(job, runs, BOUNDS)
    assert texts[1] == "write_flip_1_ps 250 to 300"
    assert texts[2] == "write_flip_0_ps 150 to 400"


# ----------------------------------------------------------------------------
# Run folders and configuration
# ----------------------------------------------------------------------------

def write_run(base, folder, text, name="run.log"):
    path = base / "spec" / "writeflip" / folder
    path.mkdir(parents=True, exist_ok=True)
    (path / name).write_text(text)


def test_read_runs_takes_samples_of_its_corner_only(tmp_path):
    write_run(tmp_path, "fs_cold_sample_1", "write_flip_ps = 200\n")
    write_run(tmp_path, "fs_cold_sample_2", "write_flip_ps = 210\n")
    write_run(tmp_path, "fs_cold_high", "write_flip_ps = 100\n")
    runs = crossings.read_runs(tmp_path, "writeflip", "fs_cold")
    assert sorted(run.name for run in runs) == ["fs_cold_sample_1", "fs_cold_sample_2"]
    assert sorted(run.figures["write_flip_ps"][0] for run in runs) == [200, 210]


def test_read_runs_adds_post_log(tmp_path):
    write_run(tmp_path, "fs_cold", "nothing here\n")
    write_run(tmp_path, "fs_cold", "write_flip_ps = 230\n", name="post.log")
    runs = crossings.read_runs(tmp_path, "writeflip", "fs_cold")
    assert runs[0].figures["write_flip_ps"] == [230]


def test_read_runs_missing_folder_or_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="no run folder"):
        crossings.read_runs(tmp_path, "writeflip", "fs_cold")
    (tmp_path / "spec" / "writeflip" / "fs_cold").mkdir(parents=True)
    with pytest.raises(MeasureError, match="run.log"):
        crossings.read_runs(tmp_path, "writeflip", "fs_cold")


def test_load_config_follows_includes(tmp_path):
    (tmp_path / "limits.toml").write_text(
        '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n'
        '[[spec]]\nname = "read_snm"\nfigure = "rsnm.rsnm_mv"\nmin = 90\n')
    (tmp_path / "own.toml").write_text(
        'include = "limits.toml"\n'
        '[[corner]]\nname = "fs_cold"\nprocess = "fs"\nvdd = 1.62\ntemp = -40\n'
        '[[spec]]\nname = "note"\nfigure = "rsnm.cells"\n')
    corners, rows = crossings.load_config("own.toml", tmp_path)
    assert sorted(corners) == ["fs_cold", "tt"]
    bounds = crossings.limits(rows)
    assert list(bounds) == ["rsnm.rsnm_mv"]
    assert bounds["rsnm.rsnm_mv"][0].low == 90


def test_load_config_missing_include_fails(tmp_path):
    (tmp_path / "own.toml").write_text('include = "absent.toml"\n')
    with pytest.raises(MeasureError, match="absent.toml"):
        crossings.load_config("own.toml", tmp_path)


# ----------------------------------------------------------------------------
# Runner with a stand-in command
# ----------------------------------------------------------------------------

def stand_in(tmp_path, monkeypatch, body):
    script = tmp_path / "fake_signoff"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setattr(crossings, "SIGNOFF", str(script))


WRITES_RUN = ('out=$(echo "$@" | sed "s/.*--out //")\n'
              'mkdir -p "$out/spec/writeflip/fs_cold"\n'
              'printf "write_flip_1_ps = %s\\nwrite_flip_0_ps = 250\\nwrite_flip_ps = %s\\n" {v} {v}'
              ' > "$out/spec/writeflip/fs_cold/run.log"\n')


def test_run_job_met(tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, WRITES_RUN.format(v=300))
    result = crossings.run_job(Job("block", "writeflip", "fs_cold"), out_root="out", root=tmp_path, bounds=BOUNDS)
    assert result.status == "met"
    assert result.figures[0] == "write_flip_ps 300 (at most 1000)"


def test_run_job_without_output_fails(tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, "echo 'ngspice: Error: no such vector'\nexit 1\n")
    result = crossings.run_job(Job("block", "writeflip", "fs_cold"), out_root="out", root=tmp_path, bounds=BOUNDS)
    assert result.status == "failed"
    assert "no run folder" in result.message
    assert "exited 1" in result.message


def test_run_job_time_out_fails(tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, "sleep 30\n")
    job = Job("block", "writeflip", "fs_cold", minutes=0.02)
    result = crossings.run_job(job, out_root="out", root=tmp_path, bounds=BOUNDS)
    assert result.status == "failed"
    assert "did not finish" in result.message
    assert result.seconds < 10


def test_run_job_missing_command_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "SIGNOFF", str(tmp_path / "absent"))
    result = crossings.run_job(Job("block", "writeflip", "fs_cold"), out_root="out", root=tmp_path, bounds=BOUNDS)
    assert result.status == "failed"
    assert "cannot start" in result.message


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def test_render_names_generator_sources_and_failures():
    corners = {"fs_cold": {"process": "fs", "vdd": 1.62, "temp": -40}}
    stamp = "commit abc1234 with uncommitted changes to spice/moiret_bitcell.spice"
    met = crossings.Result(Job("block", "writeflip", "fs_cold"), "met", ["write_flip_ps 300 (at most 1000)"],
                           sources=stamp, finished="2026-12-23 06:10")
    failed = crossings.Result(Job("block", "rsnm", "fs_cold"), "failed", [], "fs_cold printed no rsnm_mv",
                              sources=stamp, finished="2026-12-23 06:11")
    absent = crossings.Result(Job("block", "sense", "fs_cold"), "not run", message="no result stored")
    text = crossings.render([met, failed, absent], corners)
    assert "generated by ``make crossings``" in text
    assert f"Sources A: {stamp}." in text
    assert "A, 2026-12-23 06:10" in text
    assert "fs_cold printed no rsnm_mv" in text
    assert "sense_fs_cold  not run" in text
    assert "write_flip_ps 300 (at most 1000)" in text


def test_result_store_and_load(tmp_path):
    job = Job("block", "writeflip", "fs_cold")
    stored = crossings.Result(job, "missed", ["write_flip_ps 1200 (at most 1000)"], "too slow", 12.0, 11.5,
                              "commit abc1234", "2026-12-23 06:10")
    stored.save(tmp_path / "result.json")
    loaded = crossings.Result.load(job, tmp_path / "result.json")
    assert loaded == stored
    assert loaded.failing


def test_result_load_missing_garbled_or_other_job(tmp_path):
    job = Job("block", "writeflip", "fs_cold")
    assert crossings.Result.load(job, tmp_path / "absent.json").status == "not run"
    (tmp_path / "garbled.json").write_text("{status: met")
    garbled = crossings.Result.load(job, tmp_path / "garbled.json")
    assert garbled.status == "not run" and garbled.failing
    crossings.Result(Job("block", "rsnm", "fs_cold"), "met").save(tmp_path / "other.json")
    assert crossings.Result.load(job, tmp_path / "other.json").status == "not run"


def test_every_job_has_its_figures_and_a_unique_key():
    listed = crossings.jobs()
    assert len({job.key for job in listed}) == len(listed)
    assert all(job.bench in crossings.FIGURES for job in listed)
    assert any(job.bench == "writeflip" and job.corner == "fs_cold" and job.samples == 30 for job in listed)
    assert os.path.exists(crossings.ROOT / crossings.CONFIG)


# ----------------------------------------------------------------------------
# Fused code
# ----------------------------------------------------------------------------

def die(sample, corner, **figures):
    return Run(f"{corner}_sample_{sample}", {name: [value] for name, value in figures.items()})


def fused_case(code=5, pulse=300.0, t_min=150.0, errors=0, searched=None, cases=32, read_code=None):
    test = [die(1, "tt", rule_trim_code=code)]
    trims = {"cold": [die(1, "cold", t_min_ps=t_min, **{f"pulse{code}_ps": searched if searched else pulse})]}
    reads = {"cold": [die(1, "cold", fused_code=read_code if read_code is not None else code,
                          fused_pulse_ps=pulse, fused_bit_errors=errors, fused_cases=cases)]}
    return crossings.fused_reads(test, trims, reads)


def test_fused_ratio_is_pulse_over_t_min():
    rows = fused_case(pulse=300.0, t_min=150.0)
    assert rows[0]["code"] == 5
    assert rows[0]["reads"]["cold"] == (pytest.approx(2.0), 0)
    assert crossings.fused_status(rows[0], reads=["cold"]) == "met"
    rows = fused_case(pulse=150.0, t_min=300.0)
    assert rows[0]["reads"]["cold"] == (pytest.approx(0.5), 0)
    assert crossings.fused_status(rows[0], reads=["cold"]) == "missed"


def test_fused_bit_error_or_low_ratio_misses():
    assert crossings.fused_status(fused_case(errors=1)[0], reads=["cold"]) == "missed"
    assert crossings.fused_status(fused_case(pulse=209.0, t_min=200.0)[0], reads=["cold"]) == "missed"
    assert crossings.fused_status(fused_case(pulse=221.0, t_min=200.0)[0], reads=["cold"]) == "met"


def test_fused_read_of_another_die_or_code_fails():
    assert "die differs" in fused_case(pulse=300.0, searched=310.0)[0]["reads"]["cold"]
    assert "another code" in fused_case(read_code=6)[0]["reads"]["cold"]
    assert "not 32" in fused_case(cases=16)[0]["reads"]["cold"]


def test_fused_missing_figures_or_runs_fail():
    test = [die(1, "tt", rule_trim_code=3), die(2, "tt", t_min_ps=100.0)]
    trims = {"cold": [die(1, "cold", pulse3_ps=300.0)]}
    reads = {"cold": [die(1, "cold", fused_code=3, fused_pulse_ps=300.0, fused_bit_errors=0, fused_cases=32)]}
    rows = crossings.fused_reads(test, trims, reads)
    assert "printed no t_min_ps" in rows[0]["reads"]["cold"]
    assert "printed no rule_trim_code" in rows[1]["message"]
    assert crossings.fused_status(rows[0], reads=["cold"]) == "failed"
    assert crossings.fused_status(rows[1], reads=["cold"]) == "failed"
    rows = crossings.fused_reads(test[:1], trims, {"cold": []})
    assert "no fused read of sample 1" in rows[0]["reads"]["cold"]
    assert crossings.fused_status(fused_case()[0], reads=["cold", "hot"]) == "failed"


def test_fused_codes_by_sample_and_garbled_code():
    codes = crossings.fused_codes([die(2, "tt", rule_trim_code=7, trim_code=2),
                                   die(1, "tt", rule_trim_code=3, trim_code=9)])
    assert codes == {1: 3, 2: 7}
    with pytest.raises(MeasureError, match="not a trim code"):
        crossings.fused_codes([die(1, "tt", rule_trim_code=3.5)])
    with pytest.raises(MeasureError, match="not a mismatch sample"):
        crossings.fused_codes([Run("tt", {"rule_trim_code": [3]})])


def test_write_fused_codes_removes_a_stale_file(tmp_path):
    source = tmp_path / "source"
    codes = source / crossings.OUT / "fused_codes.json"
    codes.parent.mkdir(parents=True)
    codes.write_text('{"tt": {"1": 9}}\n')
    processes = {"tt": ("tt", ["tt_cold_low"], 8), "ss": ("ss_test", ["ss_cold"], 2)}
    found, messages = crossings.write_fused_codes("out", tmp_path, source, processes)
    assert found == {} and len(messages) == 2
    assert codes.read_text() == "{}\n"
    folder = tmp_path / "out" / "trim_tt_8x" / "spec" / "trim" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("rule_trim_code = 4\ntrim_code = 5\n")
    found, messages = crossings.write_fused_codes("out", tmp_path, source, processes)
    assert found == {"tt": {1: 4}}
    assert messages[0].startswith("ss:")
    assert codes.read_text() == '{"tt": {"1": 4}}\n'


def test_snapshot_and_digest_follow_the_sources(tmp_path):
    for folder in crossings.SOURCE_FOLDERS:
        (tmp_path / folder).mkdir()
    (tmp_path / "spice" / "cell.spice").write_text(".subckt cell a\n.ends\n")
    (tmp_path / "benches" / "pattern_stimulus.sp").write_text("* at the setup times\n")
    (tmp_path / "benches" / "read_stimulus.sp").write_text("* after the edge\n")
    (tmp_path / "Makefile").write_text("all:\n")
    (tmp_path / "build" / "layout").mkdir(parents=True)
    (tmp_path / "build" / "layout" / "moiret_column.gds").write_bytes(b"gds")
    before = crossings.digest(tmp_path)
    copy = crossings.snapshot(tmp_path, "build/source")
    assert (copy / "spice" / "cell.spice").read_text() == ".subckt cell a\n.ends\n"
    assert (copy / "build" / "layout" / "moiret_column.gds").read_bytes() == b"gds"
    assert (copy / "benches" / "pattern_stimulus.sp").read_text() == "* after the edge\n"
    assert (tmp_path / "benches" / "pattern_stimulus.sp").read_text() == "* at the setup times\n"
    assert crossings.digest(tmp_path) == before
    (tmp_path / "spice" / "cell.spice").write_text(".subckt cell b\n.ends\n")
    assert crossings.digest(tmp_path) != before


def test_snapshot_without_the_read_stimulus_fails(tmp_path):
    for folder in crossings.SOURCE_FOLDERS:
        (tmp_path / folder).mkdir()
    (tmp_path / "Makefile").write_text("all:\n")
    with pytest.raises(MeasureError, match="read_stimulus.sp is missing"):
        crossings.snapshot(tmp_path, "build/source")


def test_snapshot_without_the_drawn_column_fails(tmp_path):
    for folder in crossings.SOURCE_FOLDERS:
        (tmp_path / folder).mkdir()
    (tmp_path / "benches" / "read_stimulus.sp").write_text("* after the edge\n")
    (tmp_path / "Makefile").write_text("all:\n")
    with pytest.raises(MeasureError, match="moiret_column.gds is missing"):
        crossings.snapshot(tmp_path, "build/source")


def test_missing_figure_message_carries_the_bench_line(tmp_path):
    write_run(tmp_path, "fs_cold", "Note: Simulation executed\ntrim: DLY did not rise, code 3, load 0 fF\n")
    runs = crossings.read_runs(tmp_path, "writeflip", "fs_cold")
    status, _, message = crossings.judge(Job("block", "writeflip", "fs_cold"), runs, BOUNDS)
    assert status == "failed"
    assert "(trim: DLY did not rise, code 3, load 0 fF)" in message


def test_render_fused_table():
    corners = {"tt": {"process": "tt", "vdd": 1.8, "temp": 27}}
    row = {"sample": 3, "code": 5, "message": "",
           "reads": {"tt_cold_low": (1.62, 0), "tt_hot_low": (0.95, 3),
                     "tt_cold_high": "tt_cold_high_sample_3 printed no t_min_ps"}}
    conditions = ["tt", "tt_cold_low", "tt_hot_low", "tt_cold_high", "tt_hot_high"]
    text = crossings.render([], corners, [("tt", conditions, [row], ""), ("ss", ["ss_test"], [], "no run")])
    assert "1.62, 0 errors" in text
    assert "0.95, 3 errors" in text
    assert "printed no t_min_ps" in text
    assert "not run" in text
    assert "failed" in text
    assert "Process ss:" in text and "because no run" in text
    assert "No fused-code table, because no run folder x." in crossings.render(
        [], corners, [("tt", conditions, [], "no run folder x")])


def test_pinned_temperature_runs_at_its_corner(tmp_path):
    job = Job("block", "leakage", "fs_cold", own_temperature=True)
    line = crossings.command(job, "own.toml", tmp_path, {"fs_cold": {"process": "fs", "vdd": 1.62, "temp": -40}})
    assert line[-2:] == ["--at", "temp=-40"]
    with pytest.raises(MeasureError, match="fs_cold"):
        crossings.command(job, "own.toml", tmp_path, {})
    assert "--at" not in crossings.command(Job("block", "rsnm", "fs_cold"), "own.toml", tmp_path)


def test_read_runs_takes_folders_moved_by_at(tmp_path):
    write_run(tmp_path, "fs_cold_temp_-40", "write_flip_ps = 200\n")
    write_run(tmp_path, "fs_cold_high_temp_125", "write_flip_ps = 100\n")
    runs = crossings.read_runs(tmp_path, "writeflip", "fs_cold")
    assert [run.name for run in runs] == ["fs_cold_temp_-40"]
