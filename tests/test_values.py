import subprocess

import pytest

from snipcell.study import values


def test_records_of_a_run(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nhold_snm,tt,454.187,mV,layout\n")
    path, lines = values.records(tmp_path, {"hold_snm"}, ValueError)
    assert path == tmp_path / "spec" / "values.csv" and lines == [(2, ["hold_snm", "tt", "454.187", "mV", "layout"])]


@pytest.mark.parametrize("text, message", [
    (None, "the run did not finish"),
    ("row,place,value,unit,netlist\n", "the header is not"),
    ("row,where,value,unit,netlist\nhold_snm,tt,454.187,mV\n", "cannot read"),
    ("row,where,value,unit,netlist\nhold,tt,454.187,mV,layout\n", "cannot read"),
])
def test_broken_records_fail(tmp_path, text, message):
    if text is not None:
        (tmp_path / "spec").mkdir()
        (tmp_path / "spec" / "values.csv").write_text(text)
    with pytest.raises(ValueError, match=message):
        values.records(tmp_path, {"hold_snm"}, ValueError)


@pytest.mark.parametrize("text", ["abc", "", "nan", "inf", "-inf"])
def test_no_number_is_nan(text):
    assert values.number(text) != values.number(text)


def test_spans():
    assert values.span([1]) == "1"
    assert values.span(list(range(1, 41))) == "1 to 40"
    assert values.span([1, 3]) == "1, 3"


def test_commit_ignores_the_documents(tmp_path):
    def git(*words):
        subprocess.run(["git", "-c", "user.name=t", "-c", "user.email=t@t", *words], cwd=tmp_path, check=True,
                       capture_output=True)

    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "note.md").write_text("a\n")
    (tmp_path / "deck.sp").write_text("a\n")
    git("init", "-q")
    git("add", ".")
    git("commit", "-q", "-m", "first")
    (tmp_path / "doc" / "note.md").write_text("b\n")
    assert "uncommitted" not in values.commit(tmp_path, ValueError)
    (tmp_path / "deck.sp").write_text("b\n")
    assert values.commit(tmp_path, ValueError).endswith(" with uncommitted changes")


def test_commit_outside_a_repository_fails(tmp_path):
    with pytest.raises(ValueError, match="git cannot name the commit"):
        values.commit(tmp_path, ValueError)
