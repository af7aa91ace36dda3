"""ARTLE code map tests."""

import dataclasses
import importlib.util

import pytest

from artle import codemap, spice
from artle.codemap import CodemapError

SPEC = importlib.util.spec_from_file_location("artle_codemap_tool",
                                              codemap.ROOT / "tools" / "codemap.py")
tool = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tool)


def synthetic_fc(select, coarse, fine):
    return {1: 0.2, 0: 1.4}[select] * 1.2 ** coarse * 2.5 ** ((fine - 31) / 31)


def synthetic_map():
    return {point: synthetic_fc(*point) for point in codemap.full_points()}


# Points

def test_full_map_covers_the_columns_once():
    points = codemap.full_points()
    assert len(points) == len(set(points))
    per_load = 64 * 3 + 32 * 4 - 3 * 4
    assert len(points) == 2 * per_load
    assert points[0] == (1, 0, 0) and points[-1] == (0, 63, 31)


def test_range_points_hold_every_fine_code_at_coarse_21():
    points = codemap.range_points()
    assert sorted(points) == sorted((select, 21, fine) for select in (0, 1) for fine in range(32))


# Deck

def test_deck_alters_codes_between_points():
    points = [(1, 0, 0), (0, 63, 31), (1, 21, 30)]
    text = codemap.deck(points)
    lines = text.splitlines()
    assert lines[0] == "* ARTLE code map session"
    assert ".param coarse=0 fine=0 select=1" in lines
    assert f".include {spice.FIXTURE}" in lines
    assert all(line in lines for line in spice.filter_lines("{coarse}", "{fine}", "{select}",
                                                            source="dc 0.4 ac 1"))
    assert lines.count("reset") == len(points) - 1
    assert "alterparam coarse=63" in lines and "alterparam select=0" in lines
    assert [line for line in lines if line.startswith("wrdata")] == [
        f"wrdata {codemap.point_name(point)}.txt v(vout)" for point in points]
    assert text.endswith(".endc\n.end\n")


def test_artle_deck_is_unchanged():
    text = codemap.deck([(1, 0, 0), (0, 63, 31)])
    assert text == codemap.deck([(1, 0, 0), (0, 63, 31)], design="artle")
    head = "* ARTLE code map session\n" + spice.header("tt") + spice.top_includes()
    assert text.startswith(head)
    assert text[len(head):].splitlines() == [
        ".option gmin=1e-15 abstol=1e-15 reltol=1e-4 noopiter",
        "",
        "* Supply, source and filter",
        ".param coarse=0 fine=0 select=1",
        "Vsupply vdd 0 {vdd}",
        "Vsource source 0 dc 0.4 ac 1",
        "Xfixture vdd 0 source vin vout ibias artle_fixture",
        "Xcodes vdd 0 c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 sel artle_codes "
        "coarse={coarse} fine={fine} select={select}",
        "Xfilter vdd 0 vin vout ibias c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 sel artle",
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=15",
        "",
        "* Point s1_c00_f00",
        "ac dec 40 0.001 1e+07",
        "wrdata s1_c00_f00.txt v(vout)",
        'echo "point s1_c00_f00 done"',
        "destroy all",
        "",
        "* Point s0_c63_f31",
        "alterparam coarse=63",
        "alterparam fine=31",
        "alterparam select=0",
        "reset",
        "ac dec 40 0.001 1e+07",
        "wrdata s0_c63_f31.txt v(vout)",
        'echo "point s0_c63_f31 done"',
        "destroy all",
        "quit",
        ".endc",
        ".end",
    ]


def point_block(lines, point):
    """The deck lines of one point, from its label to its destroy."""
    start = lines.index(f"* Point {codemap.point_name(point)}")
    return lines[start:lines.index("destroy all", start) + 1]


def test_artle2_deck_checks_both_sections_before_each_point():
    points = [(1, 0, 0), (0, 36, 31), (1, 21, 30)]
    text = codemap.deck(points, design="artle2")
    lines = text.splitlines()
    assert lines[0] == "* ARTLE2 code map session"
    assert f".include {spice.ROOT / 'spice' / 'artle2.spice'}" in lines
    assert f".include {spice.ROOT / 'spice' / 'artle.spice'}" not in lines
    assert "Xfilter vdd 0 vin vout ibias c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 sel artle2" in lines
    assert [line for line in lines if line.startswith("wrdata")] == [
        f"wrdata {codemap.point_name(point)}.txt v(vout)" for point in points]

    # Each point runs op and both checks before its sweep
    for point in points:
        name = codemap.point_name(point)
        block = point_block(lines, point)
        sweep = block.index("ac dec 40 0.001 1e+07")
        assert block[block.index("op"):sweep] == [
            "op",
            "let split_middle = abs(v(xfilter.v1) - v(vin))",
            "let split_output = abs(v(vout) - v(xfilter.v1))",
            "if split_middle <= 0.05",
            "else",
            f'  echo "stop: point {name}: v1 - vin is $&split_middle V after .op, outside 50 mV"',
            "  quit 1",
            "end",
            "if split_output <= 0.05",
            "else",
            f'  echo "stop: point {name}: vout - v1 is $&split_output V after .op, outside 50 mV"',
            "  quit 1",
            "end",
            "foreach node $string_nodes",
            "  let level = v($node)",
            "  if abs(level - 0.95) <= 1.05",
            "  else",
            f'    echo "stop: point {name}: $node is at $&level V after .op, outside -0.1 to 2 V"',
            "    quit 1",
            "  end",
            "end",
        ]
        assert block.index("op") > max([index for index, line in enumerate(block)
                                        if line in ("reset", f"* Point {name}")])
    assert lines.count("op") == len(points)
    assert lines.count("  quit 1") == 2 * len(points)
    assert lines.count("    quit 1") == len(points)

    # The node list comes once, before the first point
    listed = [index for index, line in enumerate(lines) if line.startswith("set string_nodes = (")]
    assert len(listed) == 1 and listed[0] < lines.index(f"* Point {codemap.point_name(points[0])}")
    assert "xfilter.xcore.xcoarse.dump1_0" in lines[listed[0]].split()


def test_artle2_deck_differs_from_artle_only_in_top_and_checks():
    points = [(1, 0, 0), (0, 63, 31)]
    artle = codemap.deck(points).splitlines()
    artle2 = codemap.deck(points, design="artle2").splitlines()
    checks = {line for point in points for line in
              ["op", *spice.operating_point_check("xfilter.v1", label=f"point {codemap.point_name(point)}: ")]}
    kept = [line for line in artle2 if line not in checks and not line.startswith("set string_nodes = (")]
    assert [line.replace("artle2", "artle").replace("ARTLE2", "ARTLE") for line in kept] == artle


def test_unknown_design_raises():
    with pytest.raises(CodemapError, match="unknown design"):
        codemap.deck([(1, 0, 0)], design="artle3")


def test_design_folders():
    artle, artle2 = codemap.DESIGNS["artle"], codemap.DESIGNS["artle2"]
    assert (artle.output, artle.build, artle.map) == (codemap.OUTPUT, codemap.BUILD, codemap.MAP)
    assert artle2.output == codemap.ROOT / "runs" / "codemap" / "artle2"
    assert artle2.build == codemap.ROOT / "build" / "codemap" / "artle2"
    assert artle2.map == artle2.output / "codemap_tt.csv"
    assert artle.loads_pf == codemap.LOADS_PF == {1: 50, 0: 5}
    assert artle2.loads_pf == {1: 52, 0: 6.2}


def test_deck_takes_the_corner_models():
    text = codemap.deck([(1, 0, 0)], "ff_hot")
    assert "corners/ff.spice" in text and ".temp 70" in text and ".param vdd=1.9" in text


def test_simulate_refuses_no_points_or_no_workers(tmp_path):
    with pytest.raises(CodemapError):
        codemap.simulate([], tmp_path)
    with pytest.raises(CodemapError):
        codemap.simulate([(1, 0, 0)], tmp_path, workers=0)


# Files

def test_code_map_round_trip(tmp_path):
    table = synthetic_map()
    path = tmp_path / "codemap.csv"
    codemap.write_csv(table, path, "tt")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# generated by tools/codemap.py")
    assert lines[1] == "select,load_pf,coarse,fine,fc_hz"
    read = codemap.read_csv(path)
    assert read.keys() == table.keys()
    assert all(read[point] == pytest.approx(table[point], rel=1e-5) for point in table)


def test_artle2_code_map_round_trip(tmp_path):
    table = synthetic_map()
    path = tmp_path / "codemap.csv"
    codemap.write_csv(table, path, "tt", design="artle2")
    lines = path.read_text().splitlines()
    print(lines[0], lines[2], lines[-1], sep="\n")
    assert lines[0] == "# generated by tools/codemap.py --design artle2 from ngspice .ac sweeps at tt"
    assert lines[1] == "select,load_pf,coarse,fine,fc_hz"
    assert {line.split(",")[1] for line in lines[2:]} == {"52", "6.2"}
    assert all(line.split(",")[1] == {"1": "52", "0": "6.2"}[line[0]] for line in lines[2:])
    read = codemap.read_csv(path)
    assert read.keys() == table.keys()
    assert all(read[point] == pytest.approx(table[point], rel=1e-5) for point in table)


def test_artle_code_map_keeps_its_load_labels(tmp_path):
    path = tmp_path / "codemap.csv"
    codemap.write_csv({(1, 0, 0): 0.11, (0, 63, 31): 18703.0}, path, "tt")
    assert path.read_text() == ("# generated by tools/codemap.py from ngspice .ac sweeps at tt\n"
                                "select,load_pf,coarse,fine,fc_hz\n1,50,0,0,0.11\n0,5,63,31,18703\n")


def test_committed_code_map_holds_every_point():
    read = codemap.read_csv()
    print(f"read {len(read)} points from {codemap.MAP}")
    assert sorted(read) == sorted(codemap.full_points())


@pytest.mark.parametrize("text", [
    "select,load_pf,coarse,fine,fc_hz\n1,50,0,0,1.0\n",
    "# generated by tools/codemap.py\nselect,coarse,fine,fc_hz\n1,0,0,1.0\n",
    "# generated by tools/codemap.py\nselect,load_pf,coarse,fine,fc_hz\n1,50,0,0,-1.0\n",
    "# generated by tools/codemap.py\nselect,load_pf,coarse,fine,fc_hz\n1,50,0,0,nan\n",
    "# generated by tools/codemap.py\nselect,load_pf,coarse,fine,fc_hz\n1,50,0,0\n",
    "# generated by tools/codemap.py\nselect,load_pf,coarse,fine,fc_hz\n1,50,0,0,1\n1,50,0,0,2\n",
    "# generated by tools/codemap.py\nselect,load_pf,coarse,fine,fc_hz\n1,pF,0,0,1.0\n",
    "# generated by tools/codemap.py\nselect,load_pf,coarse,fine,fc_hz\n1,0,0,0,1.0\n",
    "# generated by tools/codemap.py\nselect,load_pf,coarse,fine,fc_hz\n1.5,50,0,0,1.0\n",
])
def test_bad_code_map_raises(tmp_path, text):
    path = tmp_path / "codemap.csv"
    path.write_text(text)
    with pytest.raises(CodemapError):
        codemap.read_csv(path)


def test_missing_code_map_raises(tmp_path):
    with pytest.raises(CodemapError):
        codemap.read_csv(tmp_path / "absent.csv")


# Summary

def test_summary_reports_steps_and_span():
    text = codemap.summary(synthetic_map(), "tt", 60.0)
    print(text, end="")
    lines = text.splitlines()
    assert lines[0] == "# generated by tools/codemap.py from ngspice .ac sweeps at tt"
    assert "non-monotonic coarse steps: 0 of 378" in lines
    assert "lowest fc: 0.08 Hz at coarse 0, fine 0, 50 pF" in lines


def test_artle2_summary_names_its_loads():
    text = codemap.summary(synthetic_map(), "tt", 60.0, "artle2")
    lines = text.splitlines()
    assert lines[0] == "# generated by tools/codemap.py --design artle2 from ngspice .ac sweeps at tt"
    assert "lowest fc: 0.08 Hz at coarse 0, fine 0, 52 pF" in lines
    assert any(line.startswith("fine range at coarse 21, 6.2 pF:") for line in lines)


# Command line

def fake_simulate(calls):
    def simulate(points, folder, workers, corner, label="codemap", config=spice.LIMITS,
                 design="artle"):
        calls.append({"points": list(points), "folder": folder, "workers": workers,
                      "label": label, "design": codemap.design_of(design).name})
        return {point: synthetic_fc(*point) for point in points}
    return simulate


def test_quick_artle2_map_goes_to_its_own_folders(monkeypatch, tmp_path, capsys):
    calls = []
    moved = dataclasses.replace(codemap.DESIGNS["artle2"], output=tmp_path / "runs",
                                build=tmp_path / "build")
    monkeypatch.setitem(codemap.DESIGNS, "artle2", moved)
    monkeypatch.setattr(codemap, "simulate", fake_simulate(calls))
    assert tool.main(["--design", "artle2", "--quick", "--workers", "2"]) == 0
    print(capsys.readouterr().out, end="")
    assert calls == [{"points": codemap.QUICK_POINTS, "folder": tmp_path / "build" / "tt",
                      "workers": 2, "label": "codemap artle2", "design": "artle2"}]
    quick = tmp_path / "build" / "quick"
    assert sorted(path.name for path in quick.iterdir()) == ["codemap_tt.csv", "codemap_tt.png",
                                                             "summary.txt"]
    assert not (tmp_path / "runs").exists()
    assert codemap.read_csv(quick / "codemap_tt.csv").keys() == set(codemap.QUICK_POINTS)
    assert "--design artle2" in (quick / "summary.txt").read_text().splitlines()[0]


def test_quick_artle_map_keeps_its_folders(monkeypatch, tmp_path):
    calls = []
    moved = dataclasses.replace(codemap.DESIGNS["artle"], build=tmp_path / "build")
    monkeypatch.setitem(codemap.DESIGNS, "artle", moved)
    monkeypatch.setattr(codemap, "simulate", fake_simulate(calls))
    assert tool.main(["--quick", "--workers", "2"]) == 0
    assert calls[0]["folder"] == tmp_path / "build" / "tt"
    assert (calls[0]["label"], calls[0]["design"]) == ("codemap", "artle")
    assert (tmp_path / "build" / "quick" / "codemap_tt.csv").read_text().splitlines()[0] == \
        "# generated by tools/codemap.py from ngspice .ac sweeps at tt"
