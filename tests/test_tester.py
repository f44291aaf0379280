"""Tests of the tester's pin waveforms and deck plumbing."""

import pytest

from tools import tester


def level_at(points, time):
    """Value of a PWL at a time, by linear interpolation."""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            if t1 == t0:
                return v1
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def rising_edges(points, threshold):
    edges = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 < threshold <= v1 and v1 > v0:
            edges.append(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))
    return edges


@pytest.mark.parametrize("bits", ["1001", "1010", "10010", "101"])
def test_frame_sends_bits_msb_first(bits):
    sck, sdi, cs = tester.frame_points(bits, 30e-6, 1.8)
    edges = rising_edges(sck, 0.9)
    assert len(edges) == len(bits)
    sampled = "".join("1" if level_at(sdi, edge) > 0.9 else "0" for edge in edges)
    assert sampled == bits
    for edge in edges:
        assert level_at(cs, edge) < 0.9
    assert level_at(cs, 30e-6 - 1e-9) > 0.9
    assert level_at(cs, cs[-1][0]) > 0.9


def test_frame_rejects_garbled_bits():
    with pytest.raises(tester.TesterError):
        tester.frame_points("10x1", 30e-6, 1.8)
    with pytest.raises(tester.TesterError):
        tester.frame_points("", 30e-6, 1.8)


def test_frames_must_not_overlap():
    with pytest.raises(tester.TesterError):
        tester.merge_frames([("1001", 30e-6), ("1010", 30.2e-6)], 1.8, 10e-6)


def test_code_bits_lsb_first():
    assert tester.code_bits(8) == [0, 0, 0, 1]
    assert tester.code_bits(7) == [1, 1, 1, 0]
    with pytest.raises(tester.TesterError):
        tester.code_bits(16)
    with pytest.raises(tester.TesterError):
        tester.code_bits(-1)


def test_header_temperature_replaced_once():
    header = "* tt\n.temp 27\n.param vdd=1.8\n"
    assert ".temp -40\n" in tester.header_at(header, -40)
    with pytest.raises(tester.TesterError):
        tester.header_at("* tt\n.param vdd=1.8\n", 27)
    with pytest.raises(tester.TesterError):
        tester.header_at(header + ".temp 125\n", 27)


def test_ctat_share_follows_weighting():
    # I_C share of the code-8 output: 58.6%, 48.6% and 34.6% at -40, 27 and 125 C
    assert tester.ctat_share(27) == pytest.approx(0.486, abs=1e-6)
    assert tester.ctat_share(-40) == pytest.approx(0.586, abs=2e-3)
    assert tester.ctat_share(125) == pytest.approx(0.346, abs=2e-3)


def test_flatten_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include nowhere/missing.inc\n")
    with pytest.raises(tester.TesterError):
        tester.flatten(deck)


def test_flatten_inlines_and_expands_root(tmp_path):
    inner = tmp_path / "inner.inc"
    inner.write_text('.model m d_cosim sim_args=["$ROOT/build/x.vvp"]\n')
    deck = tmp_path / "deck.sp"
    deck.write_text(f"title\n.include {inner}\n")
    text = tester.flatten(deck)
    assert str(tester.ROOT / "build" / "x.vvp") in text
    assert ".include" not in text
