from tultank import extracted

NETLIST = """* cell, extracted by Magic
.subckt cell a b g vss
X0 xu_1_c g xu_1_c vss sg13_lv_nmos ad=0.38p pd=2.38u as=325.15p ps=1262.46u w=2u l=2u pre_layout=0
X1 xu_1_c g xu_1_c vss sg13_lv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=2u pre_layout=0
X2 a b vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X3 vss b a vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X4 xu_1_c a cap_cmim l=14u w=14u
Cw0 a b 6.5e-15
Cw1 a g 2e-16
Cw2 a vss 9.7e-14
.ends cell
"""

SCHEMATIC = """.subckt cell a b g vss
xu_1 a g vss tultank_unit
xm a b vss vss sg13_lv_nmos w=4u l=0.13u ng=2
.ends cell
"""


def test_fingers_merge_into_the_schematic_device():
    text, fingers, devices = extracted.mend(NETLIST)
    assert (fingers, devices) == (4, 2)
    assert "xu_1_c g xu_1_c vss sg13_lv_nmos w=4u l=2u ng=2 ad=0.76p pd=4.76u as=0.76p ps=4.76u" in text
    assert "a b vss vss sg13_lv_nmos w=4u l=0.13u ng=2" in text


def capacitors(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("C"):
            name, a, b, value = line.split()
            assert (a, b) not in found
            found[(a, b)] = float(value)
    return found


def test_small_couplings_go_to_ground():
    caps = capacitors(extracted.mend(NETLIST)[0])
    assert caps[("a", "b")] == 6.5e-15
    assert caps[("g", "vss")] == 2e-16
    assert abs(caps[("a", "vss")] - (9.7e-14 + 2e-16)) < 1e-22
    assert len(caps) == 3


def test_parallel_capacitors_become_one():
    netlist = NETLIST.replace("Cw2 a vss 9.7e-14", "Cw2 a vss 9.7e-14\nCw3 vss a 3e-15\nCw4 b a 1e-15\nCw5 a a 1e-15")
    caps = capacitors(extracted.mend(netlist)[0])
    assert abs(caps[("a", "vss")] - (9.7e-14 + 2e-16 + 3e-15)) < 1e-22
    assert abs(caps[("a", "b")] - 7.5e-15) < 1e-22
    assert ("a", "a") not in caps and len(caps) == 3


def test_inner_nets_take_hierarchical_names():
    assert extracted.instances(SCHEMATIC) == ["xu_1"]
    text, _, _ = extracted.mend(NETLIST, ["xu_1"])
    assert "X4 xu_1.c a cap_cmim" in text
    assert "xu_1_c" not in text


def test_a_coupling_in_parts_is_judged_whole():
    netlist = NETLIST.replace("Cw1 a g 2e-16", "Cw1 a g 3e-16\nCw6 g a 3e-16")
    caps = capacitors(extracted.mend(netlist)[0])
    assert abs(caps[("a", "g")] - 6e-16) < 1e-22
    assert ("g", "vss") not in caps
