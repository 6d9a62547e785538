import tomllib
from pathlib import Path

import pytest

from batlad import variants
from batlad import __main__ as cli

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "design"


@pytest.mark.parametrize("case,int_op", [("nmos_k3.json", "benches/int_op_nmos.sp"),
                                         ("pmos_k3.json", "benches/int_op.sp")])
def test_build_writes_cell_and_configuration(tmp_path, case, int_op):
    path = variants.build(CASES / case, "integ", folder=tmp_path / "v")
    conf = tomllib.loads(path.read_text())
    assert conf["include"] == "signoff/lpf3.limits.toml"
    assert conf["library"]["cells"] == ["integ"]
    decks = {b["name"]: b["deck"] for b in conf["bench"]}
    assert decks["int_op"] == int_op
    assert decks["int_ac"] == "benches/int_ac.sp"
    assert (tmp_path / "v" / "integ.gds").stat().st_size > 0
    assert ".subckt integ " in (tmp_path / "v" / "cells" / "integ.spice").read_text()


def test_two_output_ports_in_configuration(tmp_path):
    path = variants.build(CASES / "pmos_k1p5_two_outputs_lossy.json", "integ", folder=tmp_path)
    ports = tomllib.loads(path.read_text())["cell"][0]["ports"].split()
    assert ports == ["VDD", "VSS", "INP", "INN", "OUTP1", "OUTN1", "OUTP2", "OUTN2", "IBIAS"]


def test_bad_project_configuration_fails(tmp_path):
    with pytest.raises(variants.VariantError):
        variants.project_benches(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[bench]\nname = ")
    with pytest.raises(variants.VariantError):
        variants.project_benches(garbled)
    other = tmp_path / "other.toml"
    other.write_text('[[bench]]\nname = "ac"\ndeck = "benches/ac.sp"\ncell = "lpf3_core"\n')
    with pytest.raises(variants.VariantError, match="no bench of integ"):
        variants.project_benches(other)


def test_check_of_a_missing_configuration_fails(tmp_path):
    ok, last = variants.check(tmp_path / "none.toml")
    assert not ok


def test_command_fails_on_a_bad_design(tmp_path):
    bad = tmp_path / "bad.json"
    bad.write_text('{"integ": {"signal": "cmos"}}')
    assert cli.main(["variant", "check", str(bad)]) == 1
    assert cli.main(["variant", "build", str(CASES / "nmos_k3.json"), "no_entry"]) == 1
