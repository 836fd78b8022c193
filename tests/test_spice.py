import pytest

from lougyr import kits, spice

KIT = kits.kit("sky130")

DIVIDER = """\
* divider
v1 a 0 1
r1 a b 1k
r2 b 0 {lower}
.control
op
print v(b)
.endc
.end
"""

# the same divider with a long transient first, so that it ends after a plain divider started with it
LONG = DIVIDER.replace("op\n", "tran 10n 1m\nop\n")

BROKEN = {
    "model": "* missing model\nm1 d g 0 0 nomodel w=1u l=1u\nvd d 0 1\nvg g 0 1\n.control\nop\nprint v(d)\n.endc\n.end\n",
    "vector": DIVIDER.format(lower="3k").replace("print v(b)", "print v(nothere)"),
    "analysis": "* two sources fight\nv1 a 0 1\nv2 a 0 2\n.control\nop\nprint v(a)\n.endc\n.end\n",
}


def test_a_small_deck_runs(tmp_path):
    folder = tmp_path / "run"
    text = spice.run(KIT, DIVIDER.format(lower="3k"), folder, "divider")
    assert "v(b) = 7.500000e-01" in text
    assert (folder / "divider.sp").read_text() == DIVIDER.format(lower="3k")
    assert (folder / "divider.log").read_text() == text
    assert "set num_threads=1" in (folder / ".spiceinit").read_text().split("\n")


@pytest.mark.parametrize("case, message", [("model", "exited 1 .*nomodel"),
                                           ("vector", "vector nothere is not available"),
                                           ("analysis", "exited 1 .*failed")])
def test_a_deck_with_an_error_raises(tmp_path, case, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.run(KIT, BROKEN[case], tmp_path, case)
    assert (tmp_path / f"{case}.log").is_file()


def test_an_error_line_raises_when_ngspice_exits_zero(tmp_path):
    with pytest.raises(spice.SpiceError, match="nothere"):
        spice.run(KIT, BROKEN["vector"], tmp_path, "vector")


def test_the_transient_operating_point_fallback_raises(tmp_path):
    text = DIVIDER.format(lower="3k").replace("v1 a 0 1", ".option noopiter gminsteps=0 srcsteps=0\nv1 a 0 1")
    with pytest.raises(spice.SpiceError, match="transient fallback"):
        spice.run(KIT, text, tmp_path, "fallback")
    assert "Transient op started" in (tmp_path / "fallback.log").read_text()


def test_a_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(spice.SpiceError, match="not on the PATH"):
        spice.run(KIT, DIVIDER.format(lower="3k"), tmp_path, "divider")


def test_parallel_jobs_come_back_in_job_order(tmp_path):
    jobs = [(KIT, LONG.format(lower="1k"), tmp_path / "first", "divider"),
            (KIT, DIVIDER.format(lower="3k"), tmp_path / "second", "divider")]
    texts = spice.run_many(jobs, workers=2)
    assert "v(b) = 5.000000e-01" in texts[0]
    assert "v(b) = 7.500000e-01" in texts[1]


def test_a_failed_job_raises_once_the_others_have_stopped(tmp_path):
    jobs = [(KIT, BROKEN["vector"], tmp_path / "broken", "vector"),
            (KIT, LONG.format(lower="1k"), tmp_path / "long", "divider")]
    with pytest.raises(spice.SpiceError, match="nothere"):
        spice.run_many(jobs, workers=2)
    assert "v(b) = 5.000000e-01" in (tmp_path / "long" / "divider.log").read_text()


def test_jobs_sharing_a_folder_are_refused(tmp_path):
    jobs = [(KIT, DIVIDER.format(lower="1k"), tmp_path, "one"), (KIT, DIVIDER.format(lower="3k"), tmp_path, "two")]
    with pytest.raises(spice.SpiceError, match="share"):
        spice.run_many(jobs)


@pytest.mark.parametrize("workers", [0, -1])
def test_fewer_than_one_worker_is_refused(tmp_path, workers):
    with pytest.raises(spice.SpiceError, match="workers"):
        spice.run_many([(KIT, DIVIDER.format(lower="1k"), tmp_path, "one")], workers)


def test_no_jobs_give_no_outputs():
    assert spice.run_many([]) == []


@pytest.mark.parametrize("text, message", [("Error: -1e158, 2 out of range for ^\n", "out of range"),
                                           ("Note: Transient op started\nNote: Transient op finished successfully\n",
                                            "transient fallback")])
def test_output_checks_catch_errors_and_the_fallback(text, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.check("v(b) = 7.5e-01\n" + text, "deck.sp")
    spice.check("v(b) = 7.5e-01\nNote: Dynamic gmin stepping completed\n", "deck.sp")
