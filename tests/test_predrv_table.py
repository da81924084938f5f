"""The size table of layout/predrv.py against cells/predrv_*.spice.

LVS compares the MOS sizes of the drawn pre-drivers with their schematics but
not the rsil bodies, so the drawn rsil's width and length rest on this table;
this test reads both files (no KLayout needed) and fails on any difference.
"""

import ast
import os
import re

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


def layout_table(path=os.path.join(ROOT, "layout", "predrv.py")):
    """SIZES and NAND_W as the script assigns them (literals only)."""
    tree = ast.parse(open(path).read())
    found = {}
    for node in tree.body:
        if isinstance(node, ast.Assign) and len(node.targets) == 1 and isinstance(node.targets[0], ast.Name):
            if node.targets[0].id in ("SIZES", "NAND_W"):
                found[node.targets[0].id] = ast.literal_eval(node.value)
    if set(found) != {"SIZES", "NAND_W"}:
        raise ValueError(f"{path}: SIZES or NAND_W not found")
    return found["SIZES"], found["NAND_W"]


def schematic_sizes(text, cell):
    """The table's entries of one cell from its subcircuit: widths in um of XS2P ..
    XS4N as s2p .. s4n, the NAND's four widths, rsil's w and l."""
    sizes, nand = {}, []
    body = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.M | re.S)
    if not body:
        raise ValueError(f"no subcircuit {cell}")
    for line in body.group(0).splitlines():
        m = re.match(r"^XS(\d)([PN])(\d?) .* w=([\d.]+)u ", line)
        if m:
            stage, kind, _, w = m.groups()
            if stage == "1":
                nand.append(float(w))
            else:
                sizes[f"s{stage}{kind.lower()}"] = float(w)
            continue
        m = re.match(r"^XR1 \S+ \S+ \S+ rsil w=([\d.]+)u l=([\d.]+)u", line)
        if m:
            sizes["rw"], sizes["rl"] = float(m.group(1)), float(m.group(2))
    if len(nand) != 4 or "rw" not in sizes:
        raise ValueError(f"{cell}: the NAND's four devices or XR1 not read")
    return sizes, nand


def differences(table, nand_w, cells_dir=os.path.join(ROOT, "cells")):
    """Every entry where the table and a schematic disagree, as text."""
    out = []
    for cell, want in table.items():
        sizes, nand = schematic_sizes(open(os.path.join(cells_dir, cell + ".spice")).read(), cell)
        if set(sizes) != set(want):
            out.append(f"{cell}: keys {sorted(sizes)} against {sorted(want)}")
        for k in sorted(set(sizes) & set(want)):
            if abs(sizes[k] - want[k]) > 1e-9:
                out.append(f"{cell}.{k}: schematic {sizes[k]:g}, layout {want[k]:g}")
        if any(abs(w - nand_w) > 1e-9 for w in nand):
            out.append(f"{cell}: NAND widths {nand} against {nand_w:g}")
    return out


def test_table_matches_schematics():
    table, nand_w = layout_table()
    assert sorted(table) == sorted(f"predrv_{c}" for c in ("pm", "p4", "p2", "p1", "nm", "n4", "n2", "n1"))
    assert differences(table, nand_w) == []


def test_a_changed_rsil_length_is_found():
    table, nand_w = layout_table()
    table["predrv_n4"] = dict(table["predrv_n4"], rl=65)         # a table drawn at half length
    table["predrv_p1"] = dict(table["predrv_p1"], s3p=10)        # a PMOS twice as wide
    found = differences(table, nand_w)
    assert any("predrv_n4.rl: schematic 130, layout 65" in d for d in found)
    assert any("predrv_p1.s3p: schematic 5, layout 10" in d for d in found)
    assert len(found) == 2


def test_known_answer_of_one_schematic():
    sizes, nand = schematic_sizes(open(os.path.join(ROOT, "cells", "predrv_nm.spice")).read(), "predrv_nm")
    assert nand == [2, 2, 2, 2]
    assert sizes == {"s2p": 3.6, "s2n": 3.6, "s3p": 6, "s3n": 3, "s4p": 9, "s4n": 6, "rw": 3, "rl": 130}


def test_garbled_inputs_fail():
    with pytest.raises(ValueError):
        schematic_sizes("* nothing here\n", "predrv_nm")
    text = open(os.path.join(ROOT, "cells", "predrv_nm.spice")).read()
    with pytest.raises(ValueError):
        schematic_sizes(re.sub(r"^XR1 .*$", "", text, flags=re.M), "predrv_nm")
    with pytest.raises(ValueError):
        layout_table(os.path.join(ROOT, "tests", "test_predrv_table.py"))
