from measure import cputime


def write_run(root, bench, run, seconds=None, command=False):
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True)
    if command:
        (folder / "command.log").write_text("failures = 0\n")
    if seconds is not None:
        (folder / "cputime.txt").write_text(f"Total analysis time (seconds) = {seconds}\n")


def test_sums_by_bench_and_lists_missing(tmp_path, capsys):
    write_run(tmp_path, "capture", "tt_fin_1", 100.5)
    write_run(tmp_path, "capture", "ss_fin_1", 20.25)
    write_run(tmp_path, "wake", "tt", 7)
    write_run(tmp_path, "wake", "ff")
    assert cputime.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "capture" in lines[1] and "2 runs" in lines[1] and "120.8 s" in lines[1]
    assert "wake" in lines[2] and "1 runs" in lines[2] and "7.0 s" in lines[2]
    assert "3 runs" in lines[3] and "127.8 s" in lines[3]
    assert lines[4].strip() == "wake/ff: no time recorded (the run stopped before its end)"


def test_command_bench_without_ngspice_is_named_so(tmp_path, capsys):
    write_run(tmp_path, "logic", "tt", command=True)
    write_run(tmp_path, "model", "tt", 300, command=True)
    write_run(tmp_path, "wake", "ff")
    assert cputime.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "model" in lines[1] and "300.0 s" in lines[1]
    assert lines[3].strip() == "logic/tt: a command bench that records no ngspice time"
    assert lines[4].strip() == "wake/ff: no time recorded (the run stopped before its end)"


def test_missing_build_folder_fails(tmp_path, capsys):
    assert cputime.main([str(tmp_path / "nothing")]) == 1
