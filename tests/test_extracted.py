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


def test_small_couplings_go_to_ground():
    text, _, _ = extracted.mend(NETLIST)
    assert "Cw0 a b 6.5e-15" in text
    assert "Cw1a a vss 2e-16" in text and "Cw1b g vss 2e-16" in text
    assert "Cw2 a vss 9.7e-14" in text


def test_inner_nets_take_hierarchical_names():
    assert extracted.instances(SCHEMATIC) == ["xu_1"]
    text, _, _ = extracted.mend(NETLIST, ["xu_1"])
    assert "X4 xu_1.c a cap_cmim" in text
    assert "xu_1_c" not in text
