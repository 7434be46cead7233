# ------------------------------------------------------------------------------
# test_decoder_bench.py  record of the decoder sweep
# ------------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "decoder"))
import decoder  # noqa: E402
from retime_tap import spice  # noqa: E402


def write(tmp_path, record):
    path = tmp_path / "decoder.json"
    path.write_text(record if isinstance(record, str) else json.dumps(record))
    return path


def test_record_known_answer(tmp_path):
    record = decoder.read_result(write(tmp_path, {"words": 4500, "misreads": 1144, "first": ["1.7183 T"]}))
    assert (record["words"], record["misreads"]) == (4500, 1144)
    assert decoder.read_result(write(tmp_path, {"words": 4500, "misreads": 0}))["misreads"] == 0


@pytest.mark.parametrize("record", [
    "", "{not json", "[]", {"words": 4500}, {"misreads": 0}, {"words": 0, "misreads": 0},
    {"words": 10, "misreads": 11}, {"words": 10, "misreads": -1}, {"words": "4500", "misreads": 0},
])
def test_garbled_record_fails(tmp_path, record):
    with pytest.raises(spice.SimulationError):
        decoder.read_result(write(tmp_path, record))


def test_missing_record_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="no readable record"):
        decoder.read_result(tmp_path / "decoder.json")
