# Bandgap core layout tests

import collections
import importlib.util
import os
import pathlib

import gdstk
import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "layout" / "bandgap_core.py"
spec = importlib.util.spec_from_file_location("bandgap_core_layout", SCRIPT)
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)


def swapped(order, first, second):
    order = list(order)
    order[first], order[second] = order[second], order[first]
    return order


def test_row_order_is_common_centroid():
    order = layout.unit_order()
    assert len(order) == 178
    assert order[0] == order[-1] == layout.DUMMY
    assert order == order[::-1]
    assert layout.check_common_centroid(order)


def test_swapped_neighbours_fail():
    order = layout.unit_order()
    first = order.index("r1")
    neighbour = first + 1 if order[first + 1] != "r1" else first - 1
    with pytest.raises(layout.LayoutError, match="centroid"):
        layout.check_common_centroid(swapped(order, first, neighbour))


def test_swapped_branches_fail():
    # one R2a unit of each side traded near the left end
    order = layout.unit_order()
    first = order.index("r2a1")
    second = order.index("r2a2", first + 2)
    with pytest.raises(layout.LayoutError, match="r2a"):
        layout.check_common_centroid(swapped(order, first, second))


def test_missing_dummy_fails():
    order = layout.unit_order()
    with pytest.raises(layout.LayoutError, match="dummy"):
        layout.check_common_centroid(order[1:])
    with pytest.raises(layout.LayoutError, match="dummy"):
        layout.check_common_centroid(["r1"] + order[1:])


def test_wrong_count_fails():
    order = layout.unit_order()
    order[5] = "r1" if order[5] != "r1" else "r2a1"
    with pytest.raises(layout.LayoutError, match="holds"):
        layout.check_common_centroid(order)


def test_empty_row_fails():
    with pytest.raises(layout.LayoutError):
        layout.check_common_centroid([])


def test_build_refuses_a_bad_order():
    order = swapped(layout.unit_order(), 1, 2)
    with pytest.raises(layout.LayoutError):
        layout.build(order, "/nonexistent")


def test_chains_are_series_strings():
    order = layout.unit_order()
    terminals = layout.chain_terminals(order)
    assert sorted(terminals) == list(range(len(order)))

    # every inner net joins exactly two terminals in one channel, ports sit in the upper one
    seen = collections.defaultdict(list)
    for upper_net, lower_net in terminals.values():
        seen[upper_net].append(True)
        seen[lower_net].append(False)
    for net, sides in seen.items():
        if net in ("a", "e2"):
            assert sides == [True]
        elif net in ("b", "ta", "tb"):
            assert sides == [True, True]
        elif net != "vss":
            assert len(sides) == 2 and len(set(sides)) == 1, net
    # 176 unit terminals less the five ports' six, pairwise, plus the two ends on vss
    assert seen["vss"].count(True) == 2 + 2 and seen["vss"].count(False) == 2
    assert len(seen) - 6 == 176 - 5


def test_tracks_never_share_overlapping_spans():
    spans = {"p": (0, 10), "q": (5, 15), "r": (11, 20), "s": (10, 12)}
    tracks = layout.assign_tracks(spans)
    assert tracks["p"] != tracks["q"]
    assert tracks["p"] != tracks["s"]
    assert tracks["r"] == tracks["p"]
    assert max(tracks.values()) == 2


def test_gds_holds_the_array_and_the_ports(tmp_path):
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root and (pathlib.Path(pdk_root) / layout.PNP_GDS).exists(), "the kit's pnp cell is needed"
    out = tmp_path / "core.gds"
    assert layout.main(["--out", str(out)]) == 0

    library = gdstk.read_gds(str(out))
    top = next(cell for cell in library.top_level() if cell.name == "bandgap_core")
    references = [reference for reference in top.references if reference.cell.name == layout.PNP_CELL]
    assert len(references) == 9
    labels = {label.text: (label.layer, label.texttype) for label in top.labels}
    assert set(labels) == set(layout.PORTS)
    assert labels["vss"] == layout.MET1_LABEL
    assert all(labels[port] == layout.MET2_LABEL for port in ("a", "b", "ta", "tb"))
    bodies = [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == layout.POLY_RES]
    assert len(bodies) == 178
    lengths = {round(polygon.bounding_box()[1][1] - polygon.bounding_box()[0][1], 3) for polygon in bodies}
    assert lengths == {28.5}
    assert not [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == layout.NWELL]


def test_missing_kit_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert layout.main(["--out", str(tmp_path / "core.gds")]) == 1
    assert "pnp cell" in capsys.readouterr().err
