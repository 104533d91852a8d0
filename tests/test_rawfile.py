"""tools/rawfile.py: reading ngspice raw files, refusing damaged ones, and the interpolating helpers.

Most raw files here are written by rawfile.write_transient into tmp_path with signals of known
value; one test runs ngspice on tests/cases/rc_step.sp and reads ngspice's own binary and ascii
files (it fails, not skips, when ngspice is missing: a check that cannot run is no pass).
"""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tools import rawfile
from tools.rawfile import RawFileError

CASES = Path(__file__).parent / "cases"


def ramp_file(path, binary=True, n=11):
    """time 0..1 ms in n points; v(Xcore.Sns_lo) = 2 t/ms, i(vmeas) = -3 t/ms mA, a triangle v(tri)."""
    t = np.linspace(0.0, 1e-3, n)
    tri = np.interp(t, [0, 0.3e-3, 0.7e-3, 1e-3], [0.0, 1.2, 0.0, 0.6])
    return rawfile.write_transient(path, t, {"v(Xcore.Sns_lo)": 2 * t / 1e-3, "i(vmeas)": -3e-3 * t / 1e-3,
                                             "v(tri)": tri}, binary=binary)


@pytest.mark.parametrize("binary", [True, False])
def test_round_trip_and_case_insensitive_names(tmp_path, binary):
    tran = rawfile.read_transient(ramp_file(tmp_path / "r.raw", binary))
    assert len(tran.time) == 11 and tran.t_end == pytest.approx(1e-3)
    assert tran.has("V(XCORE.SNS_LO)") and tran.has("v(xcore.sns_lo)")
    np.testing.assert_allclose(tran.vector("v(xcore.sns_lo)"), 2 * tran.time / 1e-3, rtol=1e-12)
    np.testing.assert_allclose(tran.signed("-I(VMEAS)"), 3e-3 * tran.time / 1e-3, rtol=1e-12)


def test_value_at_interpolates_between_points(tmp_path):
    tran = rawfile.read_transient(ramp_file(tmp_path / "r.raw"))
    # 0.55 ms lies between the points at 0.5 and 0.6 ms
    assert tran.value_at("v(xcore.sns_lo)", 0.55e-3) == pytest.approx(1.1, rel=1e-12)
    assert tran.value_at("-i(vmeas)", 0.55e-3) == pytest.approx(1.65e-3, rel=1e-12)
    assert tran.value_at("v(tri)", 0.35e-3) == pytest.approx(1.05, rel=1e-12)
    with pytest.raises(RawFileError, match="does not cover"):
        tran.value_at("v(tri)", 1.01e-3)
    with pytest.raises(RawFileError, match="does not cover"):
        tran.value_at("v(tri)", -1e-6)


def test_crossing_direction_and_start(tmp_path):
    tran = rawfile.read_transient(ramp_file(tmp_path / "r.raw"))
    # triangle: up through 0.6 V at 0.15 ms, down through it at 0.5 ms, up again and ends at 0.6 V at 1 ms
    assert tran.crossing("v(tri)", 0.6, "rising") == pytest.approx(0.15e-3, rel=1e-9)
    assert tran.crossing("v(tri)", 0.6, "falling") == pytest.approx(0.5e-3, rel=1e-9)
    assert tran.crossing("v(tri)", 0.6, "rising", after=0.2e-3) == pytest.approx(1e-3, rel=1e-9)
    assert tran.crossing("v(tri)", 0.3, "rising", after=0.2e-3) == pytest.approx(0.85e-3, rel=1e-9)
    assert tran.crossing("v(tri)", 0.6, "falling", after=0.55e-3) is None
    assert tran.crossing("v(tri)", 1.3, "rising") is None
    with pytest.raises(RawFileError):
        tran.crossing("v(tri)", 0.6, "rising", after=2e-3)


def test_branch_name_answers_to_current(tmp_path):
    t = np.linspace(0, 1e-6, 5)
    path = rawfile.write_transient(tmp_path / "b.raw", t, {"vmeas#branch": np.full(5, 2e-6)})
    assert rawfile.read_transient(path).value_at("i(vmeas)", 0.5e-6) == pytest.approx(2e-6)


def test_missing_vector_and_missing_file(tmp_path):
    tran = rawfile.read_transient(ramp_file(tmp_path / "r.raw"))
    with pytest.raises(RawFileError, match="no vector 'v\\(xcore.sns_hi\\)'"):
        tran.vector("v(xcore.sns_hi)")
    with pytest.raises(RawFileError, match="no such raw file"):
        rawfile.read_transient(tmp_path / "absent.raw")


@pytest.mark.parametrize("binary", [True, False])
@pytest.mark.parametrize("cut", ["points", "inside"])
def test_truncated_file_fails(tmp_path, binary, cut):
    data = ramp_file(tmp_path / "r.raw", binary).read_bytes()
    if binary:
        data = data[:-4 * 8] if cut == "points" else data[:-5]  # one whole point less / a cut record
    else:
        data = data[:len(data) * 3 // 4] if cut == "points" else data.rstrip(b"\n")[:-4]  # last value cut
    (tmp_path / "cut.raw").write_bytes(data)
    with pytest.raises(RawFileError, match="cut short"):
        rawfile.read_transient(tmp_path / "cut.raw")


@pytest.mark.parametrize("damage", [
    (b"No. Points: 11", b"No. Points: 1l"),         # a count that is no integer
    (b"No. Variables: 4", b"No. Variables: 5"),     # more variables announced than listed
    (b"No. Points: 11", b"No. Points: 10"),         # fewer points announced than the data holds
    (b"\t2\ti(vmeas)\tcurrent", b"\t2 i(vmeas)"),   # a variable line torn
    (b"Title:", b"\x89\xfe\x00\x17PNG"),            # binary noise where the header starts
    (b"Plotname: Transient Analysis\n", b"Plotname Transient Analysis\n"),
])
def test_garbled_header_fails(tmp_path, damage):
    data = ramp_file(tmp_path / "r.raw").read_bytes()
    assert damage[0] in data
    (tmp_path / "bad.raw").write_bytes(data.replace(damage[0], damage[1], 1))
    with pytest.raises(RawFileError):
        rawfile.read_transient(tmp_path / "bad.raw")


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_nan_value_fails(tmp_path, bad):
    t = np.linspace(0, 1e-3, 11)
    v = np.ones(11)
    v[7] = bad
    rawfile.write_transient(tmp_path / "n.raw", t, {"v(a)": np.ones(11), "v(b)": v})
    with pytest.raises(RawFileError, match="v\\(b\\).*NaN or infinite.*0.0007"):
        rawfile.read_transient(tmp_path / "n.raw")


def test_time_going_back_fails(tmp_path):
    t = np.linspace(0, 1e-3, 11)
    t[5], t[6] = t[6], t[5]
    rawfile.write_transient(tmp_path / "t.raw", t, {"v(a)": np.ones(11)})
    with pytest.raises(RawFileError, match="time goes back"):
        rawfile.read_transient(tmp_path / "t.raw")


def test_two_transient_plots_fail(tmp_path):
    data = ramp_file(tmp_path / "r.raw").read_bytes()
    (tmp_path / "two.raw").write_bytes(data + data)
    with pytest.raises(RawFileError, match="2 transient plots"):
        rawfile.read_transient(tmp_path / "two.raw")


def test_trailing_bytes_fail(tmp_path):
    data = ramp_file(tmp_path / "r.raw").read_bytes()
    (tmp_path / "tail.raw").write_bytes(data + b"\x00\x01garbage after the data")
    with pytest.raises(RawFileError, match="after the data"):
        rawfile.read_transient(tmp_path / "tail.raw")


def test_ngspice_own_files(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed: the test against ngspice's own raw files cannot run"
    shutil.copy(CASES / "rc_step.sp", tmp_path)
    run = subprocess.run([ngspice, "-b", "rc_step.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    for name in ("rc_step_bin.raw", "rc_step_asc.raw", "rc_step_two.raw"):
        tran = rawfile.read_transient(tmp_path / name)
        # 1 V step at 1 us (1 ns rise) into RC = 1 us: v(out) = 1 - exp(-(t - 1 us) / 1 us)
        t = 3e-6
        expect = 1 - math.exp(-(t - 1.0005e-6) / 1e-6)
        assert tran.value_at("V(OUT)", t) == pytest.approx(expect, abs=2e-3)
        # ngspice gives a source's current flowing into its + node: the charging current
        # runs into Vmeas's + node (positive) and out of V1's + node (negative)
        assert tran.value_at("i(vmeas)", t) == pytest.approx((1 - expect) / 1e3, rel=5e-3)
        assert tran.value_at("-i(v1)", t) == pytest.approx((1 - expect) / 1e3, rel=5e-3)
        if name == "rc_step_two.raw":   # the operating point comes first; the transient is read
            assert tran.names == ["v(out)", "i(vmeas)", "i(v1)"]
        t_half = tran.crossing("v(out)", 0.5, "rising")
        assert t_half == pytest.approx(1.0005e-6 + math.log(2) * 1e-6, abs=5e-9)


def test_parse_number_and_paths(tmp_path, monkeypatch):
    assert rawfile.parse_number("1.5m") == pytest.approx(1.5e-3)
    assert rawfile.parse_number("100u") == pytest.approx(1e-4)
    assert rawfile.parse_number("2meg") == pytest.approx(2e6)
    assert rawfile.parse_number("1.2") == 1.2
    assert rawfile.parse_number("3e-9s") == pytest.approx(3e-9)
    with pytest.raises(RawFileError):
        rawfile.parse_number("fast")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert rawfile.resolve_raw_path("a.raw") == tmp_path / "a.raw"
    assert rawfile.resolve_raw_path("/x/a.raw") == Path("/x/a.raw")
    monkeypatch.delenv("SIGNOFF_DIR")
    assert rawfile.resolve_raw_path("a.raw") == Path("a.raw")


def test_corner_bits(monkeypatch):
    assert rawfile.corner_bits("0") == (0, 0, 0)
    assert rawfile.corner_bits("1") == (1, 0, 1)
    assert rawfile.corner_bits("3") == (3, 1, 1)
    for bad in ("2", "4", "1.5", "typ"):
        with pytest.raises(RawFileError):
            rawfile.corner_bits(bad)
    monkeypatch.delenv("SIGNOFF_CORNER_CODE", raising=False)
    with pytest.raises(RawFileError, match="SIGNOFF_CORNER_CODE"):
        rawfile.corner_bits(None)
    monkeypatch.setenv("SIGNOFF_CORNER_CODE", "3")
    assert rawfile.corner_bits(None) == (3, 1, 1)
