"""Poly resistors at temperature."""

import importlib.util
import math
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COMBINED = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")
BOLTZMANN = 1.380649e-23


def load_companions():
    spec = importlib.util.spec_from_file_location("make_companions", os.path.join(ROOT, "scripts/make_companions.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def kit_coefficients(res):
    """tc1, tc2 and tnom of the kit's resbody model, with rs of the given res corner."""
    with open(os.path.join(COMBINED, "continuous/models_resistors.spice")) as handle:
        text = handle.read()
    model = re.search(r"\.model resbody r tc1 = \{(.*?)\} tc2 = (\S+) tnom = (\S+)", text)
    assert model, "the kit's resbody model was not found"
    with open(os.path.join(COMBINED, f"continuous/parameters_res_{res}.spice")) as handle:
        sheet = re.search(r"sw_sky130_fd_pr__res_xhigh_po_rs = \{([\d.]+)\+corner_factor\*([-\d.]+)\}", handle.read())
    rs = float(sheet.group(1)) + float(sheet.group(2))
    tc1 = eval(model.group(1).replace("sw_sky130_fd_pr__res_xhigh_po_rs", repr(rs)), {"__builtins__": {}})
    return tc1, float(model.group(2)), float(model.group(3))


def run_resistor(tmp_path, res, temperatures):
    """Resistance and companion noise density of one kit resistor at each temperature."""
    companions = load_companions()
    lines = [
        "kit poly resistor at temperature",
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {COMBINED}/continuous/parameters_fet_tt.spice",
        f".include {COMBINED}/continuous/parameters_res_{res}.spice",
        f".include {COMBINED}/continuous/parameters_cap_nom.spice",
        f".include {COMBINED}/continuous/models_global.spice",
        f".include {COMBINED}/continuous/models_resistors.spice",
        f".include {COMBINED}/continuous/models_capacitors.spice",
        f".include {ROOT}/benches/poly_bodies.sp",
        companions.BODY_FUNCTION,
        companions.COMPANION_MODEL,
        "Iin 0 a dc 1u ac 1",
        "xr a 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=100",
        "Rc cn 0 xhigh_companion r={xhigh_body(0.35, 100)}",
        "Vc cn 0 0",
        "Fc xr.t1 xr.t2 Vc 1",
        ".control",
        "set poly_top = b",
        "set poly_bodies = ( xr )",
        "source benches/poly_temperature.ctl",
    ]
    for index, temperature in enumerate(temperatures):
        lines += [
            f"option temp = {temperature}",
            "op",
            f"echo \"resistance {temperature} $&v(a)\"",
            "noise v(a) Iin lin 1 1k 1k",
            f"setplot noise{2 * index + 1}",
            "let density = onoise_spectrum",
            f"echo \"density {temperature} $&density\"",
            "setplot const",
        ]
    lines += [".endc", ".end"]
    deck = tmp_path / "poly.sp"
    deck.write_text("\n".join(lines) + "\n")
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nset ngbehavior=hsa\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=300,
                            cwd=tmp_path, env=environment)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "poly_temperature 1 bodies under b" in result.stdout, result.stdout
    values = {"resistance": {}, "density": {}}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] in values:
            values[fields[0]][float(fields[1])] = float(fields[2])
    assert all(len(found) == len(temperatures) for found in values.values()), result.stdout
    # 1 uA through the resistor, so volts are megohms
    return {t: 1e6 * r for t, r in values["resistance"].items()}, values["density"]


@pytest.mark.parametrize("res", ["nom", "high", "low"])
def test_a_kit_resistor_follows_the_kit_coefficients(tmp_path, res):
    print(f"kit resistor at 0, 27 and 70 C, res {res}")
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    tc1, tc2, tnom = kit_coefficients(res)
    resistance, density = run_resistor(tmp_path, res, (0, 27, 70))

    # the body against the kit's own coefficients, the heads' 0.1 % left in the tolerance
    for temperature in (0, 70):
        expected = (1 + tc1 * (temperature - tnom) + tc2 * (temperature - tnom) ** 2) / (
            1 + tc1 * (27 - tnom) + tc2 * (27 - tnom) ** 2)
        assert resistance[temperature] / resistance[27] == pytest.approx(expected, rel=1e-3)
    assert resistance[0] / resistance[27] > 1.05 and resistance[70] / resistance[27] < 0.91

    # the noise companion follows the same resistance
    for temperature, ohm in resistance.items():
        thermal = math.sqrt(4 * BOLTZMANN * (temperature + 273.15) * ohm)
        assert density[temperature] == pytest.approx(thermal, rel=0.005)
