import pytest

from swidri import runner
from swidri.runner import RunError

DECK = "* probe\n.end\n"


@pytest.fixture
def simulated(monkeypatch):
    """Stands in for ngspice: counts the runs and writes each deck's output file."""
    runs = []

    def run_deck(folder, deck, timeout=None):
        runs.append((folder.name, (folder / "extra.txt").read_text() if (folder / "extra.txt").exists() else None))
        if "fail" in (folder / deck).read_text():
            raise RunError(f"{folder.name}/{deck}: broken")
        (folder / "wave.txt").write_text("1 2\n")
        return "value = 1\n"

    monkeypatch.setattr(runner, "run_deck", run_deck)
    return runs


def test_a_kept_run_is_not_simulated_again(tmp_path, simulated):
    folders = runner.WorkerFolders(tmp_path, 2)
    first = folders.run({"probe.sp": DECK}, "probe.sp", ("wave.txt",))
    second = folders.run({"probe.sp": DECK}, "probe.sp", ("wave.txt",))
    assert first == second == ("value = 1\n", {"wave.txt": "1 2\n"})
    assert len(simulated) == 1


def test_a_changed_file_is_simulated(tmp_path, simulated):
    folders = runner.WorkerFolders(tmp_path, 1)
    folders.run({"probe.sp": DECK, "extra.txt": "a"}, "probe.sp")
    folders.run({"probe.sp": DECK, "extra.txt": "b"}, "probe.sp")
    assert [extra for _, extra in simulated] == ["a", "b"]


def test_other_outputs_are_simulated(tmp_path, simulated):
    folders = runner.WorkerFolders(tmp_path, 1)
    assert folders.run({"probe.sp": DECK}, "probe.sp") == "value = 1\n"
    assert folders.run({"probe.sp": DECK}, "probe.sp", ("wave.txt",))[1] == {"wave.txt": "1 2\n"}
    assert len(simulated) == 2


def test_a_garbled_kept_run_is_simulated_again(tmp_path, simulated):
    folders = runner.WorkerFolders(tmp_path, 1)
    folders.run({"probe.sp": DECK}, "probe.sp")
    for kept in (tmp_path / "cache").glob("*.json"):
        kept.write_text("{not json")
    assert folders.run({"probe.sp": DECK}, "probe.sp") == "value = 1\n"
    assert len(simulated) == 2


def test_a_failed_run_is_not_kept(tmp_path, simulated):
    folders = runner.WorkerFolders(tmp_path, 1)
    for _ in range(2):
        with pytest.raises(RunError, match="broken"):
            folders.run({"probe.sp": "* fail\n.end\n"}, "probe.sp")
    assert len(simulated) == 2
    assert list((tmp_path / "cache").glob("*.json")) == []


def test_a_missing_output_fails(tmp_path, simulated):
    folders = runner.WorkerFolders(tmp_path, 1)
    with pytest.raises(RunError, match="wrote no nothing.txt"):
        folders.run({"probe.sp": DECK}, "probe.sp", ("nothing.txt",))
