import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import speed_side_by_side as speed  # noqa: E402

LOG = """Initial Transient Solution
No. of Data Rows : 128243
Transient analysis time = 3219.67
"""


def test_data_rows_known_answer():
    assert speed.data_rows(LOG) == 128243


@pytest.mark.parametrize("log", ["", LOG + LOG, LOG.replace("128243", "12x43"), LOG.replace("128243", "0")])
def test_data_rows_refuses_a_missing_repeated_garbled_or_empty_count(log):
    with pytest.raises(ValueError):
        speed.data_rows(log)


def test_printed_figure():
    assert speed.printed("ready = 1\ncode = 7252\n", "code") == "7252"
    with pytest.raises(ValueError):
        speed.printed("ready = 0\n", "code")


def test_stop_us_known_answer():
    assert speed.stop_us("import os\nSTOP_US = 77          # READY at 75.5 us\n") == 77
    assert speed.stop_us("STOP_US = 82\nSETTLE_NS = 200\n") == 82


def test_stop_us_refuses_a_missing_repeated_or_garbled_line():
    for source in ("SETTLE_NS = 200\n", "STOP_US = 77\nSTOP_US = 82\n", "STOP_US = 7x7\n"):
        with pytest.raises(ValueError):
            speed.stop_us(source)
