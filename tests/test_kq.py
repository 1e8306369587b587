import json
import math
import re

import numpy
import pytest

from bulrush import kq
from bulrush.kit import model_lines, run_ngspice

CASES = kq.ROOT / "tests" / "cases"
OMEGA = 2 * math.pi * kq.CENTRE


def geometry():
    return json.loads((CASES / "kq_geometry.json").read_text())


# theory at cc = 0

def test_z11_is_winding_impedance_without_cc():
    transformer = kq.Transformer(l1=5e-9, n=1, k=0.7, cc=0)
    z = kq.transformer_z(transformer, kq.CENTRE)[0]
    assert z[0, 0] == pytest.approx(7.6655 + 76.655j, rel=1e-4)
    assert z[1, 1] == pytest.approx(z[0, 0], rel=1e-12)
    assert z[1, 0] == pytest.approx(0.7j * 76.655, rel=1e-4)


def test_z_matrix_scales_with_turns_ratio():
    z = kq.transformer_z(kq.Transformer(l1=2e-9, n=3, k=-0.6, cc=0), kq.CENTRE)[0]
    assert z[1, 1].imag == pytest.approx(9 * OMEGA * 2e-9, rel=1e-9)
    assert z[1, 0].imag == pytest.approx(-0.6 * 3 * OMEGA * 2e-9, rel=1e-9)


@pytest.mark.parametrize("n", [1, 3])
def test_kq_is_k_omega_l_over_r_without_cc(n):
    transformer = kq.Transformer(l1=5e-9, n=n, k=0.7, cc=0)
    z = kq.transformer_z(transformer, [kq.CENTRE, kq.CENTRE / 2])
    assert kq.kq_product(z) == pytest.approx([7.0, 3.5], rel=1e-9)
    assert kq.esr(z)[0] == pytest.approx(n * 7.6655, rel=1e-4)


def test_max_efficiency_of_known_kq():
    assert kq.max_efficiency(7.0) == pytest.approx(49 / (1 + math.sqrt(50)) ** 2, rel=1e-12)
    assert kq.max_efficiency(0.0) == 0.0


@pytest.mark.parametrize("k, n, cc", [(0.7, 2.0, 50e-15), (-0.5, 3.0, 80e-15), (0.3, 1.0, 0.0)])
def test_max_efficiency_is_the_maximum_available_gain(k, n, cc):
    # for a passive reciprocal two-port the kQ bound equals the gain of a conjugate match on both sides
    transformer = kq.Transformer(l1=2e-9, n=n, k=k, cc=cc)
    z = kq.transformer_z(transformer, kq.CENTRE)
    gain = kq.two_port(transformer, kq.CENTRE).max_gain[0]
    assert gain == pytest.approx(float(kq.max_efficiency(kq.kq_product(z))[0]), rel=1e-6)
    assert 0 < gain < 1


# theory with cc

def test_matrix_agrees_with_corrected_letter_equations():
    transformer = kq.Transformer(l1=1e-9, n=1, k=0.5, cc=100e-15)
    frequency = numpy.array([1e9, 5e9, 12e9])
    z = kq.transformer_z(transformer, frequency)
    resistance = kq.winding_resistance(1e-9)
    z11, z21 = kq.letter_z(1e-9, 0.5, 100e-15, resistance, frequency)
    assert z[:, 0, 0] == pytest.approx(z11, rel=1e-9)
    assert z[:, 1, 0] == pytest.approx(z21, rel=1e-9)


def test_negative_k_gives_lower_peak():
    positive = kq.Transformer(l1=1e-9, n=1, k=0.5, cc=100e-15)
    negative = kq.Transformer(l1=1e-9, n=1, k=-0.5, cc=100e-15)
    assert kq.peak_frequency(positive) == pytest.approx(15.9155e9, rel=1e-4)
    assert kq.peak_frequency(negative) == pytest.approx(9.1888e9, rel=1e-4)


@pytest.mark.parametrize("k", [0.6, -0.6])
def test_peak_is_the_pole_of_z21(k):
    transformer = kq.Transformer(l1=1.5e-9, n=2.5, k=k, cc=60e-15)
    expected = kq.peak_frequency(transformer)
    frequency = numpy.linspace(0.5, 1.5, 20001) * expected
    z = kq.transformer_z(transformer, frequency)
    assert frequency[numpy.argmax(numpy.abs(z[:, 1, 0]))] == pytest.approx(expected, rel=1e-3)


def test_interwinding_for_peak_inverts_peak_frequency():
    cc = kq.interwinding_for_peak(2e-9, 3, -0.4)
    assert kq.peak_frequency(kq.Transformer(l1=2e-9, n=3, k=-0.4, cc=cc)) == pytest.approx(kq.CENTRE, rel=1e-12)


# geometry

def test_geometry_gives_wheeler_inductance_and_plate_cc():
    transformer = kq.transformer_from_geometry(geometry())
    assert transformer.l1 == pytest.approx(2.4764e-10, rel=1e-4)
    assert transformer.n == 2
    assert transformer.l2 == pytest.approx(4 * 2.4764e-10, rel=1e-4)
    assert transformer.k == 0.75
    assert transformer.cc == pytest.approx(181.5e-15, rel=1e-3)


@pytest.mark.parametrize("field, value", [
    ("outer_diameter_um", -300), ("trace_width_um", 0), ("dielectric_um", 0), ("turns_secondary", -2),
    ("coupling", 1.0), ("coupling", -1.2), ("permittivity", float("nan")), ("coupling", float("nan")),
    ("inner_diameter_um", 400), ("turns_primary", "one"),
])
def test_garbled_geometry_fails(field, value):
    bad = geometry()
    bad[field] = value
    with pytest.raises(kq.FrontEndError, match=field.split("_")[0]):
        kq.transformer_from_geometry(bad)


@pytest.mark.parametrize("field", kq.GEOMETRY_FIELDS)
def test_geometry_without_a_field_fails(field):
    bad = geometry()
    del bad[field]
    with pytest.raises(kq.FrontEndError, match=f"no field {field}"):
        kq.transformer_from_geometry(bad)


@pytest.mark.parametrize("values", [
    dict(l1=-1e-9, n=2, k=0.5, cc=50e-15), dict(l1=0, n=2, k=0.5, cc=50e-15), dict(l1=1e-9, n=2, k=1.0, cc=50e-15),
    dict(l1=1e-9, n=math.nan, k=0.5, cc=50e-15), dict(l1=1e-9, n=2, k=0.5, cc=-1e-15),
])
def test_garbled_values_fail(values):
    with pytest.raises(kq.FrontEndError):
        kq.Transformer(**values)


def test_command_line_rejects_garbled_geometry(tmp_path, capsys):
    bad = geometry()
    bad["coupling"] = 1.5
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(bad))
    assert kq.main(["analyse", "--geometry", str(path)]) != 0
    assert "coupling" in capsys.readouterr().err
    path.write_text("{\"outer_diameter_um\": 300,")
    assert kq.main(["analyse", "--geometry", str(path)]) != 0
    assert kq.main(["analyse", "--geometry", str(tmp_path / "absent.json")]) != 0
    assert kq.main(["analyse", "--l1", "2n", "--n", "3", "--k", "0.7"]) != 0
    assert kq.main(["analyse", "--l1", "2n", "--n", "3", "--k", "0.7", "--cc", "nan"]) != 0


def test_command_line_analyses_geometry(capsys):
    assert kq.main(["analyse", "--geometry", str(CASES / "kq_geometry.json")]) == 0
    printed = capsys.readouterr().out
    assert re.search(r"L1 0\.2476 nH", printed)
    assert re.search(r"Cc 181\.5 fF", printed)


# front end

def test_source_emf_of_minus_38_dbm():
    assert kq.source_emf() == pytest.approx(2 * 3.981e-3, rel=1e-3)


def test_worst_cases_hold_every_corner_with_nominal_first():
    cases = kq.worst_cases()
    assert cases[0] == dict(mim=1.0, gate=1.0, k_couple=0.0)
    assert len(cases) == 27
    assert {case["k_couple"] for case in cases} == {-0.05, 0.0, 0.05}
    assert {case["mim"] for case in cases} == {kq.mim_corner("low"), 1.0, kq.mim_corner("high")}


def test_mim_corners_from_the_kit():
    # density 2.0 fF/um^2 with 0.15 um of edge growth; the corners move them by -0.22 and +0.23 fF/um^2 and 0.095 um
    assert kq.mim_corner("low") == pytest.approx(1.78 * 5.055 ** 2 / (2.0 * 5.15 ** 2), rel=1e-4)
    assert kq.mim_corner("high") == pytest.approx(2.23 * 5.245 ** 2 / (2.0 * 5.15 ** 2), rel=1e-4)
    assert kq.mim_corner("high", side=40) < kq.mim_corner("high")


def test_mim_corner_of_unknown_kit_fails():
    with pytest.raises(kq.FrontEndError, match="nokit"):
        kq.mim_corner("low", kit="nokit")


def test_garbled_mim_corner_fails(tmp_path, monkeypatch):
    folder = tmp_path / "sky130A" / "libs.tech" / "combined"
    (folder / "continuous").mkdir(parents=True)
    (folder / "sky130.lib.spice").write_text("")
    (folder / "continuous" / "parameters_cap_low.spice").write_text(".param sw_cap_mim_ca = {two femtofarads}\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kq.FrontEndError, match="no readable sw_cap_mim_ca"):
        kq.mim_corner("low")


def test_worst_is_picked_in_either_order():
    front = kq.read_values()
    nominal = dict(mim=1.0, gate=1.0, k_couple=0.0)
    low = dict(mim=kq.mim_corner("low"), gate=1.1, k_couple=-0.05)
    high = dict(mim=kq.mim_corner("high"), gate=0.9, k_couple=0.05)
    forward = kq.evaluate(front, [nominal, low, high])
    backward = kq.evaluate(front, [nominal, high, low])
    singles = [kq.evaluate(front, [case]) for case in (nominal, low, high)]
    s11 = [single["s11_worst_db"] for single in singles]
    vgate = [single["vgate_worst"] for single in singles]
    assert len({round(value, 2) for value in s11}) == 3
    assert len({round(value, 5) for value in vgate}) == 3
    for figures in (forward, backward):
        assert figures["s11_worst_db"] == pytest.approx(max(s11), abs=1e-9)
        assert figures["vgate_worst"] == pytest.approx(min(vgate), rel=1e-9)
        assert figures["s11_nominal_db"] == pytest.approx(s11[0], abs=1e-9)
        assert figures["vgate_nominal"] == pytest.approx(vgate[0], rel=1e-9)


def test_values_file_round_trip(tmp_path):
    front = kq.read_values()
    figures = kq.evaluate(front)
    path = tmp_path / "values.spice"
    path.write_text(kq.spice_values(front, "test", figures))
    again = kq.read_values(path)
    assert again.transformer.l2 == pytest.approx(front.transformer.l2, rel=1e-6)
    assert again.gate == front.gate
    assert kq.evaluate(again)["vgate_nominal"] == pytest.approx(figures["vgate_nominal"], rel=1e-6)


GATE_HEADER = "# generated by bulrush.kq from a run; regenerate with 'make gateload'\n"
GARBLED_FILES = [(kq.read_values, "no values file", text)
                 for text in ("", ".param lm_h = 1e-9\n", "* gate load 5 fF\n.param lm_h = 1e-9 cm_w = 5\n")]
GARBLED_FILES += [(kq.read_gate_load, "no gate-load file", text) for text in (
    "", "shunt_ff = 120\nshunt_us = 4\nbridge_ff = 3\nbridge_us = 0\n",
    GATE_HEADER + "shunt_ff = 120\nshunt_us = 4\nbridge_ff = 3\n",
    GATE_HEADER + "shunt_ff = -120\nshunt_us = 4\nbridge_ff = 3\nbridge_us = 0\n")]


@pytest.mark.parametrize("reader, absent, text", GARBLED_FILES)
def test_garbled_or_missing_file_fails(tmp_path, reader, absent, text):
    path = tmp_path / "file"
    path.write_text(text)
    with pytest.raises(kq.FrontEndError):
        reader(path)
    with pytest.raises(kq.FrontEndError, match=absent):
        reader(tmp_path / "absent")


def test_values_file_names_its_generator():
    first = kq.VALUES_FILE.read_text().splitlines()[0]
    assert first.startswith("* generated by bulrush.kq") and "python3 -m bulrush.kq choose" in first


def test_chosen_values_meet_s11_targets():
    figures = kq.evaluate(kq.read_values())
    assert figures["s11_nominal_db"] <= kq.S11_NOMINAL_DB
    assert figures["s11_worst_db"] <= kq.S11_WORST_DB


def test_chosen_values_meet_gate_voltage_targets():
    figures = kq.evaluate(kq.read_values())
    assert figures["vgate_nominal"] >= kq.VGATE_NOMINAL
    assert figures["vgate_worst"] >= kq.VGATE_WORST


def test_chosen_values_put_peak_in_band():
    assert kq.peak_frequency(kq.read_values().transformer) == pytest.approx(kq.CENTRE, rel=2e-3)


# gate load

def test_gate_load_of_known_network():
    load = kq.gate_load(detector=CASES / "kq_gate_detector.sp", bias=CASES / "kq_gate_bias.sp")
    assert load.capacitance == pytest.approx(100e-15, rel=1e-3)
    assert load.conductance == pytest.approx(50e-6, rel=1e-3)
    assert load.bridge == pytest.approx(50e-15, rel=1e-3)
    assert load.bridge_conductance == pytest.approx(10e-6, rel=1e-3)


def test_gate_load_without_detector_fails(tmp_path):
    with pytest.raises(kq.FrontEndError, match="missing"):
        kq.gate_load(detector=tmp_path / "absent.sp", bias=CASES / "kq_gate_bias.sp")


def test_gate_load_of_a_bench_run_in_its_units():
    load = kq.gate_load_from_run(CASES / "kq_gate_run")
    assert load.capacitance == pytest.approx(120e-15, rel=1e-9)
    assert load.conductance == pytest.approx(4e-6, rel=1e-9)
    assert load.bridge == pytest.approx(3e-15, rel=1e-9)
    assert load.bridge_conductance == pytest.approx(-0.5e-6, rel=1e-9)


@pytest.mark.parametrize("run", ["kq_gate_garbled", "absent"])
def test_garbled_or_missing_bench_run_fails(run):
    with pytest.raises(kq.FrontEndError):
        kq.gate_load_from_run(CASES / run)


def test_gate_load_file_round_trip(tmp_path):
    load = kq.gate_load_from_run(CASES / "kq_gate_run")
    path = tmp_path / "gate_load.txt"
    kq.write_gate_load(load, path, "a known run")
    again, source = kq.read_gate_load(path)
    assert again == load
    assert source == "a known run"


def test_load_change_reads_the_shunt_and_the_differential_load():
    committed = kq.GateLoad(capacitance=100e-15, bridge=5e-15)
    # shunt 2% up, differential load (55 fF) up by 3 fF
    measured = kq.GateLoad(capacitance=102e-15, bridge=7e-15)
    assert kq.load_change(measured, committed) == pytest.approx(100 * 3 / 55, rel=1e-9)
    assert kq.load_change(committed, measured) == pytest.approx(100 * 3 / 58, rel=1e-9)
    wider = kq.GateLoad(capacitance=120e-15, bridge=-5e-15)
    assert kq.load_change(wider, committed) == pytest.approx(20, rel=1e-9)
    assert kq.load_change(committed, committed) == 0


def test_load_change_of_a_broken_load_fails():
    with pytest.raises(kq.FrontEndError):
        kq.load_change(kq.GateLoad(capacitance=float("nan")), kq.GateLoad(capacitance=100e-15))
    with pytest.raises(kq.FrontEndError):
        kq.load_change(kq.GateLoad(capacitance=100e-15), kq.GateLoad(capacitance=0.0))


def test_committed_gate_load_is_the_extracted_detector():
    load, source = kq.read_gate_load()
    assert "extracted" in source
    assert f"gate load {load.describe()} ({source})" in kq.VALUES_FILE.read_text()


# against ngspice

@pytest.mark.parametrize("k_couple", [-0.05, 0.0, 0.05])
def test_gate_voltage_and_s11_agree_with_ngspice(tmp_path, k_couple):
    # the gates carry the pi network that the tool tunes on, since the extracted detector is signoff's to make
    front = kq.read_values()
    gate = front.gate
    circuits = kq.ROOT / "circuits"
    deck = ["front end against the kq tool", *model_lines("tt"), ".temp 27",
            f".include {circuits / 'frontend_values.spice'}",
            *(f".include {circuits / name}.sp" for name in ("bw_match", "bw_balun")),
            f"vport port 0 dc 0 ac {kq.source_emf()}", "rport port rf_in 50",
            "xmatch rf_in line 0 bw_match", "xbalun line gp gn vb 0 bw_balun",
            f"cshuntp gp 0 {gate.capacitance}", f"cshuntn gn 0 {gate.capacitance}", f"cbridge gp gn {gate.bridge}",
            f"gshuntp gp 0 gp 0 {gate.conductance}", f"gshuntn gn 0 gn 0 {gate.conductance}",
            f"gbridge gp gn gp gn {gate.bridge_conductance}",
            f"kc1 l.xmatch.lm l.xbalun.l1 {k_couple}",
            f"kc2 l.xmatch.lm l.xbalun.l2a {k_couple}",
            f"kc3 l.xmatch.lm l.xbalun.l2b {k_couple}",
            ".control", "ac lin 3 2.40g 2.48g",
            "let vg = mag(v(gp) - v(gn))", "let s11 = db(2 * v(rf_in) / v(port) - 1)",
            "print vg s11", ".endc", ".end"]
    log = run_ngspice("\n".join(deck) + "\n", tmp_path)
    rows = re.findall(r"^\d\t(\S+)\t(\S+)\t(\S+)", log, re.M)
    assert len(rows) == 3
    frequency = numpy.array([float(row[0]) for row in rows])
    measured = numpy.array([float(row[1]) for row in rows])
    s11_measured = numpy.array([float(row[2]) for row in rows])
    s11, vgate = kq.response(front, frequency, k_couple=k_couple)
    assert numpy.all(measured > 1e-3)
    assert vgate == pytest.approx(measured, rel=0.05)
    assert 20 * numpy.log10(numpy.abs(s11)) == pytest.approx(s11_measured, abs=1.0)
