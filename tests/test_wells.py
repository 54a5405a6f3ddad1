import importlib.util
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("wells", ROOT / "layout" / "wells.py")
wells = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(wells)

ACTIV, GATPOLY, CONT, PSD, NWELL, METAL1, VIA1, METAL2 = 1, 5, 6, 14, 31, 8, 19, 10


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer))


def well(cell, x, y, width=1.3, height=3.0, net=None, tap=True):
    """A well with its lower left corner at (x, y), an n-tap in its middle and Metal1 on it."""
    box(cell, NWELL, x, y, x + width, y + height)
    cx, cy = x + width / 2, y + height / 2
    if tap:
        box(cell, ACTIV, cx - 0.3, cy - 0.3, cx + 0.3, cy + 0.3)
        box(cell, CONT, cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
    box(cell, METAL1, cx - 0.2, cy - 0.2, cx + 0.2, cy + 0.2)
    if net:
        cell.add(gdstk.Label(net, (cx, cy), layer=METAL1, texttype=25))
    return cx, cy


def write(tmp_path, cell, name="case.gds"):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path = tmp_path / name
    library.write_gds(str(path))
    return path


def run(path, *options):
    return wells.main([*options, str(path)])


def figures(text):
    return {name.strip(): float(value) for name, _, value in
            (line.partition("=") for line in text.splitlines() if "=" in line)}


def test_wells_on_one_net_close_together_pass(tmp_path, capsys):
    cell = gdstk.Cell("top")
    a = well(cell, 0, 0, net="vdd")
    b = well(cell, 2.0, 0)   # 0.7 from the first
    box(cell, METAL1, a[0] - 0.2, a[1] - 0.1, b[0] + 0.2, a[1] + 0.1)
    well(cell, 8.3, 0, net="n3")   # 5.0 from the second
    assert run(write(tmp_path, cell), "--min", "1.8") == 0
    out = capsys.readouterr().out
    assert figures(out)["closest_um"] == pytest.approx(5.0)
    assert "between n3 and vdd" in out


def test_a_single_net_has_no_spacing(tmp_path, capsys):
    cell = gdstk.Cell("top")
    a = well(cell, 0, 0, net="vdd")
    b = well(cell, 2.0, 0)
    box(cell, METAL1, a[0] - 0.2, a[1] - 0.1, b[0] + 0.2, a[1] + 0.1)
    assert run(write(tmp_path, cell), "--min", "1.8") == 0
    out = capsys.readouterr().out
    assert "closest_um" not in out
    assert figures(out)["well_nets"] == 1


def test_wells_on_different_nets_one_micron_apart(tmp_path, capsys):
    cell = gdstk.Cell("top")
    well(cell, 0, 0, net="a")
    well(cell, 2.3, 0, net="b")
    path = write(tmp_path, cell)
    assert run(path) == 0
    out = capsys.readouterr().out
    assert figures(out)["closest_um"] == pytest.approx(1.0)
    assert "between a and b" in out
    assert run(path, "--min", "1.8") == 1


def test_a_via_joins_two_wells_and_a_channel_does_not(tmp_path, capsys):
    # the first pair meets on Metal2 through Via1, the second through an NMOS outside the wells
    cell = gdstk.Cell("top")
    a = well(cell, 0, 0, net="a")
    b = well(cell, 2.3, 0)
    for x, y in (a, b):
        box(cell, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, METAL2, a[0] - 0.2, a[1] - 0.1, b[0] + 0.2, a[1] + 0.1)
    c = well(cell, 20.0, 0, net="c")
    d = well(cell, 22.3, 0)
    box(cell, ACTIV, c[0], -3.0, d[0], -2.4)
    box(cell, GATPOLY, (c[0] + d[0]) / 2 - 0.065, -3.2, (c[0] + d[0]) / 2 + 0.065, -2.2)
    for x, y in (c, d):
        box(cell, CONT, x - 0.08, -2.78, x + 0.08, -2.62)
        box(cell, METAL1, x - 0.1, -2.8, x + 0.1, y)
    assert run(write(tmp_path, cell)) == 0
    out = capsys.readouterr().out
    assert figures(out)["closest_um"] == pytest.approx(1.0)
    assert "between c and net" in out
    assert figures(out)["well_nets"] == 3


def test_p_diffusion_in_a_well_is_no_tap(tmp_path, capsys):
    cell = gdstk.Cell("top")
    well(cell, 0, 0, net="a")
    x, y = well(cell, 2.3, 0, net="a", tap=False)
    box(cell, ACTIV, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    box(cell, PSD, x - 0.45, y - 0.45, x + 0.45, y + 0.45)
    box(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    assert run(write(tmp_path, cell)) == 0
    assert figures(capsys.readouterr().out)["closest_um"] == pytest.approx(1.0)


@pytest.mark.parametrize("closer_first", [True, False])
def test_the_closest_pair_wins_in_either_order(tmp_path, capsys, closer_first):
    # a to b 3.0 and b to c 2.0, drawn with either pair first
    cell = gdstk.Cell("top")
    pairs = [(("b", 4.3), ("c", 7.6)), (("a", 0.0), ("b", 4.3))]
    if not closer_first:
        pairs.reverse()
    drawn = set()
    for pair in pairs:
        for net, x in pair:
            if net not in drawn:
                well(cell, x, 0, net=net)
                drawn.add(net)
    assert run(write(tmp_path, cell)) == 0
    out = capsys.readouterr().out
    assert figures(out)["closest_um"] == pytest.approx(2.0)
    assert "between b and c" in out


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit) as error:
        run(tmp_path / "none.gds")
    assert error.value.code != 0


def test_a_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    with pytest.raises(SystemExit) as error:
        run(path)
    assert error.value.code != 0


def test_a_layout_without_wells_fails(tmp_path):
    cell = gdstk.Cell("top")
    box(cell, METAL1, 0, 0, 1, 1)
    with pytest.raises(SystemExit) as error:
        run(write(tmp_path, cell))
    assert error.value.code != 0
