import os

import pytest

import merge_fingers as mf

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.readlines()


def merged_case():
    names = mf.instances(os.path.join(CASES, "merge_fingers_schematic.spice"), "pair")
    return mf.fold(read("merge_fingers_extracted.spice"), names)


def test_parallel_fingers_fold_into_one_instance():
    print("folding three fingers of one nfet, one drawn the other way round")
    out, fingers, instances = merged_case()
    assert fingers == 4
    assert instances == 2
    folded = [line for line in out if line and line.startswith("XM") and " m=3" in line]
    assert len(folded) == 1
    fields = dict(item.split("=") for item in folded[0].split()[6:])
    nets = folded[0].split()[1:5]
    assert nets == ["TANKP", "xu0.left", "VSS", "VSS"]
    area = {"TANKP": float(fields["ad"]) * 3, "VSS": float(fields["as"]) * 3}
    assert area["TANKP"] == pytest.approx(0.75 + 0.75 + 0.75)
    assert area["VSS"] == pytest.approx(1.5 + 0 + 0)
    assert float(fields["pd"]) * 3 == pytest.approx(5.3 + 5.3 + 5.3)
    assert float(fields["w"]) == 5 and float(fields["l"]) == 0.15


def test_other_drain_stays_apart():
    print("keeping the finger on another drain as its own instance")
    out, _, _ = merged_case()
    single = [line for line in out if line and line.startswith("XM") and " m=1" in line]
    assert len(single) == 1 and single[0].split()[1] == "TANKN"


def test_other_lines_are_kept_and_instance_nets_renamed():
    print("keeping resistors, MIMs and capacitors, renaming xu0_left")
    out, _, _ = merged_case()
    text = "\n".join(line for line in out if line)
    assert "X4 xu0.left net_7 VSS sky130_fd_pr__res_high_po_0p69 l=15" in text
    assert "X5 TANKP TANKN sky130_fd_pr__cap_mim_m3_1 l=10 w=10" in text
    assert "Cw0 TANKP xu0.left 1.2e-15" in text
    assert "Cw1 tail_node VSS 2.0e-15" in text
    assert "xu0_left" not in text


@pytest.mark.parametrize("old, new", [("ad=0.75", "ad"), (" as=1.5", "")])
def test_garbled_or_short_mos_line_fails(old, new):
    print("refusing a MOS line with %r in place of %r" % (new, old))
    lines = read("merge_fingers_extracted.spice")
    lines[2] = lines[2].replace(old, new)
    with pytest.raises(ValueError):
        mf.merge(lines)


def test_unknown_cell_fails():
    print("refusing a schematic without the cell")
    with pytest.raises(ValueError):
        mf.instances(os.path.join(CASES, "merge_fingers_schematic.spice"), "nocell")
