import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("logic", Path(__file__).resolve().parent.parent / "tb" / "logic.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)

GOOD = """conversion N 256 at 27.0 C: count 131, model 131
failures = 0
tb/ct_control_tb.sv:284: $finish called at 154060000000 (1ps)
"""


def test_good_output_is_read():
    assert logic.figure(GOOD, "failures") == 0
    assert logic.figure("UNKNOWN done is x after rst_n rises\nreset_unknowns = 3\n", "reset_unknowns") == 3


@pytest.mark.parametrize("text", [
    "",
    "conversion N 256 at 27.0 C: count 131, model 131\n",
    "failures = \n",
    "failures = 0x\n",
    "failures = -1\n",
    "failures = 1.5\n",
    "failures = 0\nfailures = 0\n",
    "reset_unknowns = 0\n",
])
def test_missing_or_garbled_output_fails(text):
    with pytest.raises(logic.LogicError):
        logic.figure(text, "failures")
