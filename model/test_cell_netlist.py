import pytest

import cell_netlist

NETLIST = """** a 6T cell
.subckt dubhe_bitcell BL BLB WL VDD VSSA VSS
*.PININFO BL:B BLB:B WL:B VDD:B VSSA:B VSS:B
XMaxr BLB WL qb VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMpul q qb VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMpdl q qb VSSA VSS sg13_lv_nmos w=0.3u
+ l=0.13u ng=1 m=1
XMpur qb q VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMpdr qb q VSSA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMaxl BL WL q VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends
"""

KIT = """* ngspice mismatch parameters
.param sg13g2_lv_nmos_delvto_mm  = 0.0039
.param sg13g2_lv_pmos_delvto_mm  = 0.0022
"""


def test_roles_by_connection():
    cell = cell_netlist.read(NETLIST)
    q, qb = cell.sides["Q"], cell.sides["QB"]
    assert [d.name for d in q.pull_up] == ["xmpul"]
    assert [d.name for d in q.pull_down] == ["xmpdl"]
    assert [d.name for d in q.access] == ["xmaxl"]
    assert [d.name for d in qb.access] == ["xmaxr"]
    assert (q.bitline, qb.bitline) == ("BL", "BLB")
    assert q.pull_down[0].width == pytest.approx(0.3e-6)
    assert q.pull_down[0].length == pytest.approx(0.13e-6)
    assert q.pull_up[0].area_um2 == pytest.approx(0.075)
    cell_netlist.check_symmetric(cell)


def test_threshold_sigma_by_hand():
    cell = cell_netlist.read(NETLIST)
    avt = cell_netlist.mismatch_coefficients(KIT)
    assert avt == {"n": pytest.approx(0.0039), "p": pytest.approx(0.0022)}
    # 3.9 mV um / sqrt(0.3 um * 0.13 um) = 19.748 mV; 2.2 / sqrt(0.075) = 8.033 mV
    assert cell_netlist.threshold_sigma(cell.sides["Q"].pull_down, avt["n"]) == pytest.approx(0.019748, rel=1e-4)
    assert cell_netlist.threshold_sigma(cell.sides["Q"].pull_up, avt["p"]) == pytest.approx(0.0080333, rel=1e-4)


def test_parallel_devices_share_one_role():
    doubled = NETLIST.replace(".ends", "XMpdl2 q qb VSSA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1\n.ends")
    cell = cell_netlist.read(doubled)
    assert len(cell.sides["Q"].pull_down) == 2
    assert cell_netlist.threshold_sigma(cell.sides["Q"].pull_down, 0.0039) == pytest.approx(0.019748 / 2 ** 0.5, rel=1e-4)
    with pytest.raises(cell_netlist.NetlistError):
        cell_netlist.check_symmetric(cell)


def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        cell_netlist.load(tmp_path / "none.spice")
    with pytest.raises(FileNotFoundError):
        cell_netlist.kit_mismatch(tmp_path)


@pytest.mark.parametrize("garbled", [
    "",
    NETLIST.replace(".ends", ""),
    NETLIST.replace("VSSA VSS\n*", "VSS\n*"),
    NETLIST.replace("XMpul q qb VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1\n", ""),
    NETLIST.replace("sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1\nXMpdl", "sg13_hv_pmos w=0.15u l=0.5u\nXMpdl"),
    NETLIST.replace("w=0.3u\n+ l=0.13u", "w=0.3u"),
    NETLIST.replace("w=0.3u\n", "w=zero\n"),
    NETLIST.replace(".ends", "R1 q 0 1k\n.ends"),
    NETLIST.replace("qb", "nb"),
    NETLIST + NETLIST,
])
def test_garbled_netlist_raises(garbled):
    with pytest.raises(cell_netlist.NetlistError):
        cell_netlist.read(garbled)


def test_garbled_kit_parameters_raise():
    with pytest.raises(cell_netlist.NetlistError):
        cell_netlist.mismatch_coefficients(KIT.replace("pmos_delvto", "pmos_delta"))
    with pytest.raises(cell_netlist.NetlistError):
        cell_netlist.mismatch_coefficients(KIT.replace("0.0022", "small"))
