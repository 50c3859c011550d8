import pytest

from bondbreak.timing.tools import ToolError, disabled_edges


def test_the_count_is_read():
    assert disabled_edges("Startpoint\nBBDISABLED 7\nBBPATH rise fall 0.3 0.1\n", "log") == 7
    assert disabled_edges("BBDISABLED 0\n", "log") == 0


@pytest.mark.parametrize("text", ["BBPATH rise fall 0.3 0.1\n", "BBDISABLED 1\nBBDISABLED 1\n",
                                  "BBDISABLED seven\n"])
def test_a_missing_repeated_or_garbled_count_fails(text):
    with pytest.raises(ToolError, match="BBDISABLED lines, not one"):
        disabled_edges(text, "log")
