# ------------------------------------------------------------------------------
# test_bands.py  band overlap arithmetic of the bands bench
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "bands"))
import bands  # noqa: E402
from retime_tap import spice  # noqa: E402

LOW, HIGH = 0.2, 0.5


def table(pairs):
    return {(band, vctrl): value for band, (bottom, top) in enumerate(pairs) for vctrl, value in ((LOW, bottom), (HIGH, top))}


def test_overlap_known_answer():
    # band b spans 100 ps; band b+1 starts 70 ps above band b's top, so 30% is shared
    delay = table([(300, 200), (370, 270), (440, 340), (510, 410)])
    assert bands.overlaps(delay, LOW, HIGH) == pytest.approx([0.3, 0.3, 0.3])


def test_overlap_gap_is_negative():
    delay = table([(300, 200), (420, 320), (440, 340), (510, 410)])
    shares = bands.overlaps(delay, LOW, HIGH)
    assert shares[0] == pytest.approx(-0.2)
    assert min(shares) == shares[0]


def test_overlap_worst_in_either_order():
    first = bands.overlaps(table([(300, 200), (390, 290), (440, 340), (510, 410)]), LOW, HIGH)
    last = bands.overlaps(table([(300, 200), (370, 270), (440, 340), (530, 430)]), LOW, HIGH)
    assert min(first) == pytest.approx(0.1) and first.index(min(first)) == 0
    assert min(last) == pytest.approx(0.1) and last.index(min(last)) == 2


def test_bands_in_the_wrong_order_do_not_overlap():
    # bands 1 and 2 exchanged: band 2 ends 104 ps short of band 1's bottom, 40% of band 1's span
    delay = table([(340, 185), (520, 260), (416, 220), (668, 335)])
    shares = bands.overlaps(delay, LOW, HIGH)
    assert shares[1] == pytest.approx(-104 / 260)
    assert shares[0] == pytest.approx(80 / 155) and shares[2] == pytest.approx(81 / 196)
    assert min(shares) == shares[1]


def test_wrong_order_in_either_pair():
    first = bands.overlaps(table([(400, 300), (380, 250), (440, 340), (510, 410)]), LOW, HIGH)
    last = bands.overlaps(table([(300, 200), (370, 270), (440, 340), (430, 330)]), LOW, HIGH)
    assert first[0] == pytest.approx(-0.2) and min(first) == first[0]
    assert last[2] == pytest.approx(-0.1) and min(last) == last[2]


def test_band_not_slower_at_bottom_fails():
    with pytest.raises(spice.SimulationError):
        bands.overlaps(table([(200, 300), (370, 270), (440, 340), (510, 410)]), LOW, HIGH)


def test_missing_point_fails():
    delay = table([(300, 200), (370, 270), (440, 340), (510, 410)])
    del delay[(2, HIGH)]
    with pytest.raises(KeyError):
        bands.overlaps(delay, LOW, HIGH)


def test_window_ends_of_every_band():
    low, high, points = bands.window_ends(0.665)
    assert (low, high) == (pytest.approx(0.2), pytest.approx(0.465))
    assert sorted(points) == [(band, vctrl) for band in range(4) for vctrl in (low, high)]
    # the overlaps read exactly these points
    delay = {point: 300e-12 + 100e-12 * point[0] - 200e-12 * (point[1] - low) for point in points}
    assert len(bands.overlaps(delay, low, high)) == 3
