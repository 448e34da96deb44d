"""The Icarus reset test of rx_logic: clean on the product, and it catches a planted X (a reset
removed in a copy of rtl/, here only)."""

import shutil
import subprocess

import pytest

from benches import logic



def test_product_has_no_unknown_output(tmp_path):
    unknown, text = logic.run_reset_test(tmp_path, words=1500)
    assert unknown == 0, text


@pytest.mark.parametrize("module, reset_line", [
    ("rx_seq.sv", "en_fast <= 1'b0; "),
    ("rx_loop.sv", "fine_n <= '0; "),
])
def test_a_missing_reset_is_caught(tmp_path, module, reset_line):
    rtl = tmp_path / "rtl"
    shutil.copytree(logic.ROOT / "rtl", rtl)
    text = (rtl / module).read_text()
    assert reset_line in text, "the planted X no longer matches the RTL"
    (rtl / module).write_text(text.replace(reset_line, "", 1))
    unknown, out = logic.run_reset_test(tmp_path / "run", rtl_dir=rtl, words=500)
    assert unknown >= 1, out


def test_reset_output_parser():
    assert logic.parse_reset_output("outputs_checked = 12\nunknown_outputs = 3\n") == 3
    with pytest.raises(ValueError):
        logic.parse_reset_output("unknown_outputs = 0\n")             # no count of outputs checked
    with pytest.raises(ValueError):
        logic.parse_reset_output("")
    with pytest.raises(ValueError):
        logic.parse_reset_output("outputs_checked = 12\nunknown_outputs = x\n")


def test_a_missing_source_fails(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(logic.ROOT / "rtl", rtl)
    (rtl / "rx_apb.sv").unlink()
    with pytest.raises(FileNotFoundError):
        logic.run_reset_test(tmp_path / "run", rtl_dir=rtl)
