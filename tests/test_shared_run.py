# Steps shared between benches
import threading
import time

import pytest

from tools import shared_run


def counting_step(calls, text="figures\n", delay=0.0):
    def make(folder):
        calls.append(folder)
        time.sleep(delay)
        (folder / "out.txt").write_text(text)
    return make


def test_same_inputs_run_once(tmp_path):
    calls = []
    first, ran_first = shared_run.once("step", ["tt", b"cells"], counting_step(calls), base=tmp_path)
    second, ran_second = shared_run.once("step", ["tt", b"cells"], counting_step(calls), base=tmp_path)
    assert (ran_first, ran_second) == (True, False)
    assert first == second and len(calls) == 1
    assert (second / "out.txt").read_text() == "figures\n"


def test_changed_input_runs_again(tmp_path):
    calls = []
    first, _ = shared_run.once("step", ["tt", b"cells"], counting_step(calls), base=tmp_path)
    second, ran = shared_run.once("step", ["ss", b"cells"], counting_step(calls), base=tmp_path)
    third, _ = shared_run.once("step", ["tt", b"cells changed"], counting_step(calls), base=tmp_path)
    assert ran and len(calls) == 3 and len({first, second, third}) == 3


def test_order_of_inputs_counts(tmp_path):
    assert shared_run.key_of(["a", "b"]) != shared_run.key_of(["b", "a"])
    assert shared_run.key_of(["ab", ""]) != shared_run.key_of(["a", "b"])


def test_second_caller_waits_for_the_first(tmp_path):
    calls, results = [], []

    def call():
        results.append(shared_run.once("step", ["tt"], counting_step(calls, delay=0.3), base=tmp_path))

    threads = [threading.Thread(target=call) for _ in range(2)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert len(calls) == 1
    assert sorted(ran for _, ran in results) == [False, True]
    assert (results[0][0] / "out.txt").exists()


def test_failed_step_is_run_again_and_fails(tmp_path):
    def broken(folder):
        raise RuntimeError("the deck stopped")

    for _ in range(2):
        with pytest.raises(RuntimeError, match="the deck stopped"):
            shared_run.once("step", ["tt"], broken, base=tmp_path)
    calls = []
    folder, ran = shared_run.once("step", ["tt"], counting_step(calls), base=tmp_path)
    assert ran and len(calls) == 1 and (folder / "done").exists()


def test_sources_are_named_and_read(tmp_path):
    (tmp_path / "model").mkdir()
    (tmp_path / "model" / "run.py").write_text("one")
    texts = shared_run.source_texts(tmp_path)
    assert texts == ["model/run.py", b"one"]
    (tmp_path / "model" / "run.py").write_text("two")
    assert shared_run.key_of(shared_run.source_texts(tmp_path)) != shared_run.key_of(texts)


def test_no_sources_fails(tmp_path):
    with pytest.raises(RuntimeError, match="no sources"):
        shared_run.source_texts(tmp_path)


def test_comment_lines_leave_the_key_alone():
    lane = "* The cells of bench lane\n.subckt inv a y\nN1 y a 0 0 nmos_rvt nfin=2\n.ends\n"
    model = lane.replace("bench lane", "bench model")
    assert shared_run.without_comments(lane) == shared_run.without_comments(model)
    assert shared_run.without_comments(lane) != shared_run.without_comments(lane.replace("nfin=2", "nfin=3"))
