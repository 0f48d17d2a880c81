from jolif import cli, kit

CASES = kit.ROOT / "tests" / "cases" / "spec"


def test_bad_specification_writes_nothing(tmp_path, capsys):
    out = tmp_path / "build"
    assert cli.main(["build", str(CASES / "wrong_unit.toml"), "--out", str(out)]) == 2
    assert "signal.bandwidth" in capsys.readouterr().err
    assert not out.exists()


def test_missing_specification_writes_nothing(tmp_path):
    out = tmp_path / "build"
    assert cli.main(["build", str(tmp_path / "absent.toml"), "--out", str(out)]) == 2
    assert not out.exists()
