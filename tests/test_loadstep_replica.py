import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "build/benches/tb_ldo_loadstep.spice"
NETLIST = ROOT / "build/netlist/ldo.spice"


def read(path):
    if not path.exists():
        pytest.fail(f"{path.relative_to(ROOT)} is missing: run make {path.relative_to(ROOT)}")
    return path.read_text()


def instance(netlist, name):
    found = re.findall(rf"(?im)^{name}\s+(.*)$", netlist)
    if len(found) != 1:
        pytest.fail(f"{len(found)} lines of {name}, not one")
    return found[0].split()


def sizes(fields):
    return dict(field.lower().split("=") for field in fields if "=" in field)


def test_the_replica_has_the_size_of_mdump():
    dump = instance(read(NETLIST), "XMdump")
    replica = instance(read(DECK), "XMdump_replica")
    assert dump[4].lower() == replica[4].lower() == "sg13_hv_nmos"
    assert sizes(replica[5:]) == sizes(dump[5:])


def test_the_replica_copies_dout_and_vout_through_the_ammeter():
    deck = read(DECK)
    drain, gate, source, bulk = instance(deck, "XMdump_replica")[:4]
    assert instance(deck, "Edump_gate")[:5] == [gate, "GND", "xdut.dout", "GND", "1"]
    driven, measured = instance(deck, "Vdump")[:2]
    assert measured == drain
    assert instance(deck, "Edump_drain")[:5] == [driven, "GND", "vout", "GND", "1"]
    assert source == bulk == "GND"
    assert "let dump_ua = 1e6*i(Vdump)" in deck
    assert "@n.xdut" not in deck.lower()
