"""Ring and GuardedMos fields at their limits, and the contacts that a ring spreads."""

import klayout.db as kdb
import pytest

from islib import cells
from islib.checks.rings import largest_gap, loop_position, perimeter
from islib.mos import Mos
from islib.ring import GuardedMos, Ring, contact_centres, corner_offsets, side_offsets, spread

INNER = (0.0, 0.0, 4.0, 3.0)
NFET = Mos("nfet_01v8", w=2, l=0.15, fingers=2)
PFET = Mos("pfet_01v8", w=2, l=0.15, fingers=2)


def ring(**change):
    fields = dict(kind="ptap", inner=INNER, width=0.29, pitch=0.5, net="VSS")
    fields.update(change)
    return Ring(**fields)


@pytest.mark.parametrize("change", [
    dict(width=0.29), dict(width=1.0), dict(width=0.30), dict(pitch=0.5), dict(pitch=2.0),
    dict(inner=(0.0, 0.0, 1.0, 1.0)), dict(kind="ntap", net="VDD"), dict(kind="dnw", net="VDD", body="S"),
])
def test_accepted(change):
    ring(**change)


@pytest.mark.parametrize("change, words", [
    (dict(kind="ring"), "kind: 'ring' is not one of"),
    (dict(width=0.28), "width: 0.28 um is outside the limit 0.29 to 1.0 um"),
    (dict(width=1.01), "width: 1.01 um is outside the limit"),
    (dict(width=0.295), "width: 0.295 um puts the centre line off"),
    (dict(pitch=0.495), "pitch: 0.495 um is outside the limit 0.5 to 2.0 um"),
    (dict(pitch=2.005), "pitch: 2.005 um is outside the limit"),
    (dict(inner=(0.0, 0.0, 0.995, 3.0)), "inner: width 0.995 um is outside the limit 1.0 to 1000.0 um"),
    (dict(inner=(0.0, 0.0, 4.0, 0.995)), "inner: height 0.995 um is outside the limit"),
    (dict(inner=(0.0, 0.0, 4.0)), "inner: (0.0, 0.0, 4.0) is not a box"),
    (dict(inner=(0.0, "0", 4.0, 3.0)), "which is not a length in um"),
    (dict(inner=[0.0, 0.0, 4.0, 3.0]), "is not a box"),
    (dict(net="vss"), "net: 'vss' is not an upper-case net name"),
    (dict(net=""), "net: '' is not an upper-case net name"),
    (dict(body="S"), "body: 'S' is given for a ptap ring; only dnw has a body"),
    (dict(kind="dnw", net="VDD"), "body: '' is not an upper-case net name"),
    (dict(kind="dnw", net="VDD", body="VDD"), "body: VDD is the n-well's net"),
    (dict(kit="nokit"), "kit: 'nokit' is not installed"),
])
def test_refused(change, words):
    with pytest.raises(ValueError, match=words.replace("(", r"\(").replace(")", r"\)")):
        ring(**change)


@pytest.mark.parametrize("mos, kind, want", [(PFET, "ptap", "nfet"), (NFET, "ntap", "pfet"), (PFET, "dnw", "nfet")])
def test_guarded_device_must_suit_the_ring(mos, kind, want):
    with pytest.raises(ValueError, match=f"is not a {want} Mos, which a {kind} ring needs"):
        GuardedMos(mos, kind)


def test_guarded_kind_refused():
    with pytest.raises(ValueError, match="kind: 'nokind' is not one of"):
        GuardedMos(NFET, "nokind")


@pytest.mark.parametrize("name, body, rail", [("ring_ptap", "VSS", "VSS"), ("ring_ntap", "VDD", "VDD"),
                                              ("ring_dnw", "S", "VDD")])
def test_ring_cell_netlists(name, body, rail):
    lines = [line for line in cells.netlist(name).splitlines() if line.startswith("X")]
    assert cells.ports(name) == ["D", "G", "S", rail]
    assert lines and all(line.split()[4] == body for line in lines)
    dummies = [line for line in lines if line.startswith("XMD")]
    assert len(dummies) == 2 and all(line.split()[2] == body for line in dummies)


@pytest.mark.parametrize("width", [290, 1000])
@pytest.mark.parametrize("pitch", [500, 505, 600])
def test_every_side_length_takes_contacts(width, pitch):
    """Every side length on the grid from the least inner box to 12 um, at the least pitch
    and beside it."""
    for length in range(1000 + width, 12000, 5):
        offsets = side_offsets(length, width, pitch)
        gaps = [b - a for a, b in zip(offsets, offsets[1:])]
        assert not gaps or (min(gaps) >= 360 and max(gaps) <= pitch)
        assert offsets[-1] == length - 360 and corner_offsets(width)[0] <= offsets[0] <= pitch - 360


def test_spread_refuses_what_cannot_fit():
    with pytest.raises(ValueError, match="length: 0.600 um takes no spread of contacts between 0.36 and 0.5 um"):
        spread(600, 500)
    with pytest.raises(ValueError, match="negative"):
        spread(-5, 500)


@pytest.mark.parametrize("width", [0.29, 0.3, 0.41, 1.0])
@pytest.mark.parametrize("pitch", [0.5, 0.77, 2.0])
def test_contacts_keep_spacing_and_pitch(width, pitch):
    """Over a range of sizes every contact keeps ct.2 to every other, square, and no gap
    along the centre line exceeds the pitch."""
    for size in range(1000, 3000, 45):
        stated = ring(inner=(0.0, 0.0, size / 1000, 1.5 + size / 2000), width=width, pitch=pitch)
        tap = stated.taps()[0]
        centres = contact_centres(tap, round(pitch * 1000))
        for index, (x, y) in enumerate(centres):
            for other in centres[index + 1:]:
                assert max(abs(x - other[0]), abs(y - other[1])) >= 360
        positions = [loop_position(tap, kdb.Point(x, y)) for x, y in centres]
        assert largest_gap(positions, perimeter(tap))[0] <= round(pitch * 1000)
        corners = tap.centre_line()
        along = [min(abs(x - cx) + abs(y - cy) for cx, cy in corners) for x, y in centres]
        assert min(along) >= corner_offsets(tap.width)[0]


def test_contact_count_by_hand():
    """ring_ptap's hole is 4.13 x 5.075 um, so its centre line has sides of 4.42 and 5.365 um.
    Less 0.06 um at the start and 0.36 um at the end, the spans of 4.0 and 4.945 um take 8 and
    10 gaps of at most 0.5 um, which is 9 and 11 contacts a side and 40 in all."""
    tap = cells.CELLS["ring_ptap"].rings()[0].taps()[0]
    left, bottom, right, top = tap.inner
    assert (right - left, top - bottom) == (4130, 5075)
    assert len(contact_centres(tap, 500)) == 2 * 9 + 2 * 11
