"""cual check runs sign-off's own simulation of the biquad's benches and has no verdict of its own."""

from cual import cli


def test_an_unknown_corner_fails(capsys):
    assert cli.main(["check", "--corners", "nocorner"]) == 1
    assert "failed at nocorner" in capsys.readouterr().err


def test_a_missing_signoff_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert cli.main(["check", "--corners", "tt"]) == 1
    assert "signoff" in capsys.readouterr().err


def test_one_good_and_one_unknown_corner_fails_naming_the_unknown(monkeypatch, capsys):
    ran = []

    class Done:
        def __init__(self, code):
            self.returncode = code

    def fake(command, cwd):
        corner = command[command.index("--corner") + 1]
        ran.append(corner)
        return Done(0 if corner == "tt" else 2)

    monkeypatch.setattr(cli.subprocess, "run", fake)
    assert cli.main(["check", "--corners", "tt,nocorner"]) == 1
    assert ran == ["tt", "nocorner"]
    assert "failed at nocorner" in capsys.readouterr().err
