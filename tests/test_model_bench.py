import pytest

from asclowpass import model_bench


def write_op(path, lines):
    path.write_text("\n".join(lines) + "\n")


def test_nodesets_copy_the_ip_to_every_copy(tmp_path):
    write_op(tmp_path / "op.txt", ["xdut.xref.kick = 1.08", "xdut.pb_ota = 6.2e-01",
                                   "xdut.xcore.xg3.s = 0.5", "n.xdut.xcore.xg3.x0.nsg13_lv_pmos#gp = 0",
                                   "vsup#branch = -4e-07"])
    text = " ".join(model_bench.block_nodesets(tmp_path / "op.txt"))
    assert text.startswith(".nodeset ")
    for node in ("xbias.xref.kick", "xbiasd.xref.kick", "xbiasn.xref.kick", "pb_ota_dc", "xg3d.s", "xg3n.s"):
        assert f"v({node})=" in text
    assert "#" not in text


def test_nodesets_refuse_an_op_without_the_reference(tmp_path):
    write_op(tmp_path / "op.txt", ["xdut.pb_ota = 0.62"])
    with pytest.raises(ValueError, match="kick"):
        model_bench.block_nodesets(tmp_path / "op.txt")


def test_nodesets_refuse_a_garbled_line(tmp_path):
    write_op(tmp_path / "op.txt", ["xdut.xref.kick = 1.08", "xdut.pb_ota = abc"])
    with pytest.raises(ValueError, match="not a 'name = number' line"):
        model_bench.block_nodesets(tmp_path / "op.txt")


def test_a_transient_op_is_a_fallback():
    assert model_bench.fell_back("Note: Transient op started\nNote: Transient op finished successfully")
    assert not model_bench.fell_back("Note: Dynamic gmin stepping completed")
