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
