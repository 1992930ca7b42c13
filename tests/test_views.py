from pathlib import Path

import pytest

from tocsin.views import ViewError, icarus_reads, merge_gate_libs, sta_reads, yosys_maps

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
DFF = "DFFHQNx1_ASAP7_75t_R"
LIBS = sorted((ROOT / "lib" / "tt").glob("*.lib"))
MODELS = sorted((ROOT / "verilog" / "tt").glob("*.v"))


@pytest.fixture(scope="module")
def gates(kit, tmp_path_factory):
    return merge_gate_libs(kit.platform / "lib" / "NLDM",
                           tmp_path_factory.mktemp("views") / "gates.lib")


@pytest.fixture
def bare_path(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))


def test_committed_views_present():
    flops = [DFF, "DFFHQNx3_ASAP7_75t_R"]
    assert [path.stem for path in LIBS] == flops
    assert [path.stem for path in MODELS] == flops


# OPENSTA
def test_sta_reads_committed():
    log = sta_reads(LIBS)
    for path in LIBS:
        assert f"tocsin: read {path.resolve()}" in log
    assert "tocsin: all views read" in log


@pytest.mark.parametrize("old, new", [
    ('"48.849, 53.910, ', '"48.849, '),                       # row one entry short
    ('"48.849, 53.910, ', '"48.849, 5x3.910, '),              # entry not a number
    ("timing_type : rising_edge;", "timing_type : rising_edgy;"),
    ("direction : input;", "direction : sideways;"),
    ('time_unit : "1ps";', 'time_unit : "1parsec";'),
], ids=["short_row", "not_a_number", "timing_type", "direction", "time_unit"])
def test_sta_reads_garbled(tmp_path, old, new):
    text = (ROOT / "lib" / "tt" / f"{DFF}.lib").read_text()
    assert old in text
    garbled = tmp_path / f"{DFF}.lib"
    garbled.write_text(text.replace(old, new, 1))
    with pytest.raises(ViewError, match="OpenSTA on"):
        sta_reads([LIBS[0], garbled])


def test_sta_reads_truncated(tmp_path):
    text = (ROOT / "lib" / "tt" / f"{DFF}.lib").read_text()
    truncated = tmp_path / f"{DFF}.lib"
    truncated.write_text(text[:text.rindex("}")])
    with pytest.raises(ViewError, match="exit 1"):
        sta_reads([truncated])


def test_sta_reads_missing_file(tmp_path):
    with pytest.raises(ViewError, match="file is missing"):
        sta_reads([LIBS[0], tmp_path / "absent.lib"])


def test_sta_reads_nothing():
    with pytest.raises(ViewError, match="no view"):
        sta_reads([])


def test_sta_not_on_path(bare_path):
    with pytest.raises(ViewError, match="sta is not on PATH"):
        sta_reads(LIBS)


# YOSYS
def test_yosys_maps_shift4(gates):
    counts = yosys_maps(ROOT / "lib" / "tt" / f"{DFF}.lib", gates)
    assert counts.pop(DFF) == 4
    assert counts and all(count >= 1 for count in counts.values())
    assert not any(cell.startswith("DFF") for cell in counts)


def test_yosys_library_without_flop(gates):
    with pytest.raises(ViewError, match="Yosys on gates.lib: exit"):
        yosys_maps(gates, gates)


def test_yosys_missing_file(gates, tmp_path):
    with pytest.raises(ViewError, match="file is missing"):
        yosys_maps(tmp_path / "absent.lib", gates)
    with pytest.raises(ViewError, match="file is missing"):
        yosys_maps(LIBS[0], tmp_path / "absent.lib")


def test_yosys_not_on_path(gates, bare_path):
    with pytest.raises(ViewError, match="yosys is not on PATH"):
        yosys_maps(LIBS[0], gates)


def test_merge_gate_libs_missing_kind(tmp_path):
    with pytest.raises(ViewError, match="no INVBUF RVT TT library"):
        merge_gate_libs(tmp_path, tmp_path / "gates.lib")


# ICARUS
def test_icarus_reads_committed():
    icarus_reads(MODELS)


def test_icarus_syntax_error():
    with pytest.raises(ViewError, match="Icarus on model_syntax_error.v: exit"):
        icarus_reads([MODELS[0], CASES / "model_syntax_error.v"])


def test_icarus_missing_or_nothing(tmp_path):
    with pytest.raises(ViewError, match="file is missing"):
        icarus_reads([tmp_path / "absent.v"])
    with pytest.raises(ViewError, match="no Verilog model"):
        icarus_reads([])


def test_icarus_not_on_path(bare_path):
    with pytest.raises(ViewError, match="iverilog is not on PATH"):
        icarus_reads(MODELS)
