import subprocess
import sys

import pytest

from pastrit.merge import NetlistError, merge
from conftest import ROOT

SCHEMATIC = ".subckt comparator VDD VSS INP INN SN RN\nXM1 DP INP TAIL VSS nfet W=8 L=1\n.ends\n"


def extraction(*lines):
    return "\n".join(["* NGSPICE file created from comparator_flat.ext", "", ".subckt comparator_flat",
                      *lines, ".ends", ""])


def unit(name, drain, gate, source, w=0.42, l=7.9, ad=0.1218, area_s=0.1218, pd=1.42, ps=1.42):
    return (f"{name} {drain} {gate} {source} VSS sky130_fd_pr__nfet_01v8 "
            f"ad={ad} pd={pd} as={area_s} ps={ps} w={w} l={l}")


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XM")]


def value(words, key):
    return float(next(word.split("=")[1] for word in words if word.startswith(key + "=")))


def test_parallel_units_become_one_device_of_summed_width():
    text = merge(extraction(*(unit(f"X{n}", "BIT2", "VS", "VSS") for n in range(4))), SCHEMATIC, "comparator")
    found = devices(text)
    assert len(found) == 1
    assert found[0][1:5] == ["BIT2", "VS", "VSS", "VSS"]
    assert value(found[0], "w") == pytest.approx(1.68)
    assert value(found[0], "nf") == 4
    assert value(found[0], "ad") == pytest.approx(4 * 0.1218)
    assert value(found[0], "l") == pytest.approx(7.9)


def test_units_extracted_the_other_way_round_still_merge_with_their_areas():
    text = merge(extraction(unit("X0", "DP", "INP", "TAIL", w=4, l=1, ad=1.0, area_s=3.0, pd=2.0, ps=6.0),
                            unit("X1", "TAIL", "INP", "DP", w=4, l=1, ad=3.0, area_s=1.0, pd=6.0, ps=2.0)),
                 SCHEMATIC, "comparator")
    found = devices(text)
    assert len(found) == 1
    assert value(found[0], "w") == pytest.approx(8)
    # the drain of the merged device (DP) carries both units' DP areas, not their sum of both sides
    assert value(found[0], "ad") == pytest.approx(2.0)
    assert value(found[0], "as") == pytest.approx(6.0)
    assert value(found[0], "pd") == pytest.approx(4.0)


def test_units_on_other_nets_lengths_or_widths_stay_apart():
    text = merge(extraction(unit("X0", "BIT0", "VS", "VSS"), unit("X1", "BIT1", "VS", "VSS"),
                            unit("X2", "BIT1", "VS", "VSS", l=4), unit("X3", "BIT1", "VS", "VSS", w=0.84)),
                 SCHEMATIC, "comparator")
    assert len(devices(text)) == 4


def test_dummies_are_dropped_and_a_gate_on_another_net_is_not_a_dummy():
    text = merge(extraction(unit("X0", "VSS", "VSS", "VSS"), unit("X1", "VSS", "NB", "VSS")), SCHEMATIC, "comparator")
    found = devices(text)
    assert len(found) == 1
    assert found[0][2] == "NB"


def test_capacitors_and_plates_pass_and_the_ports_are_the_schematic_order():
    text = merge(extraction(unit("X0", "DP", "INP", "TAIL"), "X1 DP VSS sky130_fd_pr__cap_mim_m3_1 l=2 w=2",
                            "C0 DP VSS 1.5f", "C1 CLKC VSS 28.99f $ **FLOATING"), SCHEMATIC, "comparator")
    lines = text.splitlines()
    assert lines[0] == ".subckt comparator VDD VSS INP INN SN RN"
    assert "X1 DP VSS sky130_fd_pr__cap_mim_m3_1 l=2 w=2" in lines
    assert "C0 DP VSS 1.5f" in lines
    assert "C1 CLKC VSS 28.99f" in lines
    assert lines[-1] == ".ends comparator"


@pytest.mark.parametrize("extracted, schematic", [
    ("", SCHEMATIC),
    (extraction(unit("X0", "BIT0", "VS", "VSS")).replace(".ends", ""), SCHEMATIC),
    (extraction("C0 DP VSS 1f"), SCHEMATIC),
    (extraction("X0 BIT0 VS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=7.9"), SCHEMATIC),
    (extraction(unit("X0", "BIT0", "VS", "VSS")), ".subckt other A B\n.ends\n"),
])
def test_missing_or_garbled_input_fails(extracted, schematic):
    with pytest.raises(NetlistError):
        merge(extracted, schematic, "comparator")


def test_command_exits_non_zero_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "pastrit.merge", str(tmp_path / "none.spice"),
                             str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
