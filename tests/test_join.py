from pathlib import Path

from lake_ember import join_parallel

CASES = Path(__file__).parent / "cases" / "join"


def devices(path):
    return [line.split() for line in path.read_text().splitlines() if line.startswith("X")]


def test_copies_of_an_m_device_join_and_single_devices_stay(tmp_path):
    out = tmp_path / "top.spice"
    before, after = join_parallel.join(CASES / "extracted.spice", CASES / "top.spice", "top", out)
    assert (before, after) == (7, 5)
    rows = devices(out)
    joined = [row for row in rows if "m=3" in row]
    assert len(joined) == 1
    assert joined[0][1:6] == ["y", "xb_mid", "vss", "vss", "sky130_fd_pr__nfet_01v8_lvt"]
    assert "mult=3" in joined[0]
    # the xsingle N pair has the same nets but the schematic writes it device by device
    assert sum(1 for row in rows if row[1:4] in (["xb_mid", "a", "vss"], ["vss", "a", "xb_mid"])) == 2
    assert "C0 y vss 1.5f" in out.read_text()


def test_junctions_are_summed_on_their_own_net(tmp_path):
    out = tmp_path / "top.spice"
    join_parallel.join(CASES / "extracted.spice", CASES / "top.spice", "top", out)
    row = next(row for row in devices(out) if "m=3" in row)
    params = dict(word.split("=") for word in row if "=" in word)
    # drain on y: 0.0609 in each copy; source on vss: 0.1218, 0.0609 and, in the copy drawn
    # source first, 0.1218
    assert abs(float(params["ad"]) - 0.0609) < 1e-6
    assert abs(float(params["as"]) - (0.1218 + 0.0609 + 0.1218) / 3) < 1e-6


def test_a_missing_copy_stops_with_an_error(tmp_path):
    out = tmp_path / "top.spice"
    assert join_parallel.main([str(CASES / "extracted_copy_missing.spice"), str(CASES / "top.spice"), "top",
                               str(out)]) == 1
    assert not out.exists()


def test_an_unread_line_stops_with_an_error(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text((CASES / "extracted.spice").read_text().replace("C1 xb_mid", "L1 xb_mid"))
    assert join_parallel.main([str(broken), str(CASES / "top.spice"), "top", str(tmp_path / "out.spice")]) == 1
