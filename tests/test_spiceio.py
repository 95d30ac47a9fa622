import pytest

import spiceio


def test_logical_lines_join_continuations_and_keep_the_first_line_number():
    text = "* title\n.subckt a p1\n+ p2 p3\nx1 p1 p2\n+ b\n.ends\n"
    assert spiceio.logical_lines(text) == [
        (1, "* title"), (2, ".subckt a p1 p2 p3"), (4, "x1 p1 p2 b"), (6, ".ends")]


def test_a_leading_continuation_line_is_an_error():
    with pytest.raises(spiceio.SpiceRunError, match="deck.sp:1: continuation"):
        spiceio.logical_lines("+ p2\n.end\n", "deck.sp")


def test_pwl_writes_nanoseconds_in_lines_of_six_points():
    points = [(step * 1e-9, step % 2) for step in range(8)]
    assert spiceio.pwl(points) == "0n 0 1n 1 2n 0 3n 1 4n 0 5n 1\n+ 6n 0 7n 1"


def test_a_failed_run_raises_and_keeps_its_log(tmp_path):
    with pytest.raises(spiceio.SpiceRunError, match="exited"):
        spiceio.run("broken deck\n.control\nquit 3\n.endc\n.end\n", tmp_path, "broken")
    assert (tmp_path / "broken.log").is_file()
    assert (tmp_path / ".spiceinit").read_text() == spiceio.SPICEINIT
