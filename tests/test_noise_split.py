# ------------------------------------------------------------------------------
# test_noise_split.py   Noise grouping on known contributions
# ------------------------------------------------------------------------------
import math

import pytest

import noise_split

GROUPS = [("array", r"^xdac\.xarray\."), ("reference", r"^xdac\.xref\.")]


def listing(array=3e-6, reference=1e-6, other=2e-6, total=None):
    total = math.sqrt(array ** 2 + reference ** 2 + other ** 2) if total is None else total
    half = array / math.sqrt(2)
    return "\n".join([
        f"inoise_total = {total * 0.9:e}",
        f"onoise_total = {total:e}",
        f"onoise_total.m.xdac.xarray.xxmsa0.msky130_fd_pr__pfet_01v8 = {half:e}",
        f"onoise_total.m.xdac.xarray.xxmsa0.msky130_fd_pr__pfet_01v8.1overf = {half * 0.9:e}",
        f"onoise_total.m.xdac.xarray.xxmsb0.msky130_fd_pr__pfet_01v8 = {half:e}",
        f"onoise_total_r.xdac.xref.xr1.rbody = {reference:e}",
        f"onoise_total_r.xdac.xref.xr1.rbody_thermal = {reference:e}",
        f"onoise_total_r.xdac.xref.xr1.rbody_1overf = 0.000000e+00",
        f"onoise_total.m.xdac.xtiap.xm1.msky130_fd_pr__nfet_01v8 = {other / math.sqrt(2):e}",
        f"onoise_total_rloadp = {other / math.sqrt(2):e}",
        f"onoise_total_rloadp_thermal = {other / math.sqrt(2):e}",
    ]) + "\n"


def test_known_groups(tmp_path):
    (tmp_path / "n.txt").write_text(listing())
    parts = noise_split.split(*noise_split.read(tmp_path / "n.txt"), GROUPS)
    assert parts["array"] == pytest.approx(3e-6, rel=1e-5)
    assert parts["reference"] == pytest.approx(1e-6, rel=1e-5)
    assert parts["other"] == pytest.approx(2e-6, rel=1e-5)


def test_unequal_groups_in_both_orders(tmp_path):
    for array, reference in ((5e-6, 1e-6), (1e-6, 5e-6)):
        (tmp_path / "n.txt").write_text(listing(array=array, reference=reference))
        parts = noise_split.split(*noise_split.read(tmp_path / "n.txt"), GROUPS)
        assert parts["array"] == pytest.approx(array, rel=1e-5)
        assert parts["reference"] == pytest.approx(reference, rel=1e-5)


def test_first_group_wins(tmp_path):
    (tmp_path / "n.txt").write_text(listing())
    parts = noise_split.split(*noise_split.read(tmp_path / "n.txt"), [("all", r"^xdac\.")] + GROUPS)
    assert parts["all"] == pytest.approx(math.sqrt(12) * 1e-6, rel=1e-5)
    assert parts["array"] == 0
    assert parts["other"] == pytest.approx(math.sqrt(2) * 1e-6, rel=1e-5)


def test_printed_in_microvolts(tmp_path, capsys):
    (tmp_path / "n.txt").write_text(listing())
    assert noise_split.main([str(tmp_path / "n.txt"), "--group", r"array=^xdac\.xarray\."]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(lines["noise_array_uv"]) == pytest.approx(3.0, rel=1e-5)


def test_total_that_does_not_add_up_fails(tmp_path):
    (tmp_path / "n.txt").write_text(listing(total=7e-6))
    with pytest.raises(noise_split.NoiseError):
        noise_split.split(*noise_split.read(tmp_path / "n.txt"), GROUPS)


def test_missing_file_fails(tmp_path):
    assert noise_split.main([str(tmp_path / "none.txt")]) == 1


def test_garbled_line_fails(tmp_path):
    (tmp_path / "n.txt").write_text(listing() + "onoise_total.m.xdac.x.msky130_fd_pr__nfet_01v8 = -nan\n")
    assert noise_split.main([str(tmp_path / "n.txt")]) == 1


def test_unknown_vector_fails(tmp_path):
    (tmp_path / "n.txt").write_text(listing() + "mystery = 1.0e-6\n")
    assert noise_split.main([str(tmp_path / "n.txt")]) == 1


# ------------------------------------------------------------------------------
# One block of a second listing, by part
# ------------------------------------------------------------------------------
PARTS = [("pair", r"\.xm[12]$"), ("replica", r"\.xmr\d+$"), ("r_ref", r"\.xrr\d+\.")]


def block_listing(pair=4e-6, replica=3e-6, r_ref=1e-6, load=2e-6, tia=5e-6):
    """Reference devices at known rms values beside a TIA device outside the block."""
    rows = [
        ("onoise_total.m.xdac.xref.xm1.msky130_fd_pr__nfet_01v8", pair / math.sqrt(2)),
        ("onoise_total.m.xdac.xref.xm2.msky130_fd_pr__nfet_01v8", pair / math.sqrt(2)),
        ("onoise_total.m.xdac.xref.xmr0.msky130_fd_pr__pfet_01v8_hvt", replica * math.sqrt(0.75)),
        ("onoise_total.m.xdac.xref.xmr13.msky130_fd_pr__pfet_01v8_hvt", replica * math.sqrt(0.25)),
        ("onoise_total_r.xdac.xref.xrr1.rbody", r_ref * 0.8),
        ("onoise_total_r.xdac.xref.xrr1.rhead", r_ref * 0.6),
        ("onoise_total.m.xdac.xref.xm3.msky130_fd_pr__pfet_01v8_lvt", load),
        ("onoise_total.m.xdac.xtiap.xm1.msky130_fd_pr__nfet_01v8", tia),
    ]
    total = math.sqrt(sum(value ** 2 for _, value in rows))
    lines = [f"onoise_total = {total:e}", f"inoise_total = {total * 2:e}"]
    lines += [f"{name} = {value:e}" for name, value in rows]
    lines.append(f"onoise_total.m.xdac.xref.xm1.msky130_fd_pr__nfet_01v8.1overf = {pair / 2:e}")
    return "\n".join(lines) + "\n"


def test_block_parts_known(tmp_path):
    (tmp_path / "n.txt").write_text(block_listing())
    block, parts = noise_split.block_split(*noise_split.read(tmp_path / "n.txt"), r"^xdac\.xref\.", PARTS)
    assert block == pytest.approx(math.sqrt(16 + 9 + 1 + 4) * 1e-6, rel=1e-5)
    assert parts["pair"] == pytest.approx(4e-6, rel=1e-5)
    assert parts["replica"] == pytest.approx(3e-6, rel=1e-5)
    assert parts["r_ref"] == pytest.approx(1e-6, rel=1e-5)
    assert parts["other"] == pytest.approx(2e-6, rel=1e-5)


def test_block_parts_unequal_in_both_orders(tmp_path):
    for pair, replica in ((6e-6, 1e-6), (1e-6, 6e-6)):
        (tmp_path / "n.txt").write_text(block_listing(pair=pair, replica=replica))
        _, parts = noise_split.block_split(*noise_split.read(tmp_path / "n.txt"), r"^xdac\.xref\.", PARTS)
        assert parts["pair"] == pytest.approx(pair, rel=1e-5)
        assert parts["replica"] == pytest.approx(replica, rel=1e-5)


def test_block_leaves_out_other_blocks(tmp_path):
    (tmp_path / "n.txt").write_text(block_listing(tia=50e-6))
    block, _ = noise_split.block_split(*noise_split.read(tmp_path / "n.txt"), r"^xdac\.xref\.", PARTS)
    assert block == pytest.approx(math.sqrt(30) * 1e-6, rel=1e-5)


def test_block_printed_beside_groups(tmp_path, capsys):
    (tmp_path / "n.txt").write_text(listing())
    (tmp_path / "n15.txt").write_text(block_listing())
    assert noise_split.main([str(tmp_path / "n.txt"), "--group", r"array=^xdac\.xarray\.",
                             "--detail", str(tmp_path / "n15.txt"), "--name", "reference_code15",
                             "--scope", r"^xdac\.xref\.", "--part", r"pair=\.xm[12]$",
                             "--part", r"replica=\.xmr\d+$"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(lines["noise_array_uv"]) == pytest.approx(3.0, rel=1e-5)
    assert float(lines["reference_code15_uv"]) == pytest.approx(math.sqrt(30), rel=1e-5)
    assert float(lines["reference_code15_pair_uv"]) == pytest.approx(4.0, rel=1e-5)
    assert float(lines["reference_code15_replica_uv"]) == pytest.approx(3.0, rel=1e-5)
    assert float(lines["reference_code15_other_uv"]) == pytest.approx(math.sqrt(5), rel=1e-5)


def test_block_total_that_does_not_add_up_fails(tmp_path):
    text = block_listing().replace("onoise_total = ", "onoise_total = 2", 1)
    (tmp_path / "n.txt").write_text(text)
    with pytest.raises(noise_split.NoiseError):
        noise_split.block_split(*noise_split.read(tmp_path / "n.txt"), r"^xdac\.xref\.", PARTS)


def test_empty_scope_fails(tmp_path):
    (tmp_path / "n.txt").write_text(block_listing())
    with pytest.raises(noise_split.NoiseError):
        noise_split.block_split(*noise_split.read(tmp_path / "n.txt"), r"^xdac\.xrefx\.", PARTS)


def test_part_without_device_fails(tmp_path):
    (tmp_path / "n.txt").write_text(block_listing())
    with pytest.raises(noise_split.NoiseError):
        noise_split.block_split(*noise_split.read(tmp_path / "n.txt"), r"^xdac\.xref\.",
                                PARTS + [("filter", r"\.xrf\.")])


def test_missing_detail_file_fails(tmp_path):
    (tmp_path / "n.txt").write_text(listing())
    assert noise_split.main([str(tmp_path / "n.txt"), "--detail", str(tmp_path / "none.txt"),
                             "--name", "reference_code15", "--scope", r"^xdac\.xref\."]) == 1


def test_garbled_detail_fails(tmp_path):
    (tmp_path / "n.txt").write_text(listing())
    (tmp_path / "n15.txt").write_text(block_listing() + "onoise_total.m.xdac.xref.xm9.msky130_fd_pr__nfet_01v8 = nan\n")
    assert noise_split.main([str(tmp_path / "n.txt"), "--detail", str(tmp_path / "n15.txt"),
                             "--name", "reference_code15", "--scope", r"^xdac\.xref\."]) == 1


def test_detail_without_scope_fails(tmp_path):
    (tmp_path / "n.txt").write_text(listing())
    (tmp_path / "n15.txt").write_text(block_listing())
    assert noise_split.main([str(tmp_path / "n.txt"), "--detail", str(tmp_path / "n15.txt"),
                             "--name", "reference_code15"]) == 1
    assert noise_split.main([str(tmp_path / "n.txt"), "--part", r"pair=\.xm[12]$"]) == 1
