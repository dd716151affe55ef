"""Noise post script and the poly-resistor noise companions."""

import importlib.util
import math
import os
import shutil
import subprocess

import pytest

from citrel import figures, post
from citrel.logs import LogError, read_contributions

GOOD = "tests/cases/enc_good"
BOLTZMANN = 1.380649e-23
ELECTRON_UV = 0.6 / (10e-15 / 1.602176634e-19)


def enc_output(capsys, folder):
    assert post.main(["enc", "--dir", str(folder)]) == 0
    lines = capsys.readouterr().out.splitlines()
    diag = {line.split()[1]: float(line.split()[2]) for line in lines if line.startswith("diag ")}
    figure = [line for line in lines if line.startswith("enc_e = ")]
    return diag, float(figure[0].split(" = ")[1])


def copy_case(tmp_path):
    for name in os.listdir(GOOD):
        shutil.copy(os.path.join(GOOD, name), tmp_path)
    return tmp_path


def test_enc_breakdown_of_a_known_case(capsys):
    # devices of 8, 4, 4 and 2 mV rms on 9.613 uV per electron, flat 10 uV/rtHz over 1 MHz
    print("enc post on the known case")
    diag, enc_e = enc_output(capsys, GOOD)
    assert enc_e == pytest.approx(0.01 / ELECTRON_UV, rel=1e-4)
    assert diag["enc_m1_e"] == pytest.approx(0.008 / ELECTRON_UV, rel=1e-3)
    assert diag["enc_detector_e"] == pytest.approx(0.004 / ELECTRON_UV, rel=1e-3)
    assert diag["enc_res_ra_rb_e"] == pytest.approx(math.hypot(0.004, 0.002) / ELECTRON_UV, rel=1e-3)
    assert diag["enc_res_rab_e"] == pytest.approx(0.002 / ELECTRON_UV, rel=1e-3)
    assert diag["enc_op_error_mv"] == pytest.approx(0.6, rel=1e-3)


def test_enc_node_lines_in_either_order(tmp_path, capsys):
    folder = copy_case(tmp_path)
    lines = (folder / "run.log").read_text().splitlines()
    operating, transient = lines[1], lines[2]
    (folder / "run.log").write_text("\n".join([lines[0], transient, operating] + lines[3:]) + "\n")
    diag, _ = enc_output(capsys, folder)
    assert diag["enc_op_error_mv"] == pytest.approx(0.6, rel=1e-3)


@pytest.mark.parametrize("rows", [([1.0, 0.5, 0.2], [1.0, 0.5, 0.207]), ([1.007, 0.5, 0.2], [1.0, 0.5, 0.2])])
def test_worst_difference_takes_the_largest_in_any_place(rows):
    first, second = rows
    assert figures.worst_difference(first, second) == pytest.approx(0.007)
    assert figures.worst_difference(second, first) == pytest.approx(0.007)


def test_enc_fails_when_the_noise_ran_off_the_working_point(tmp_path, capsys):
    folder = copy_case(tmp_path)
    text = (folder / "run.log").read_text().replace("enc_node 2 1.142 0.585", "enc_node 2 1.142 0.579")
    (folder / "run.log").write_text(text)
    assert post.main(["enc", "--dir", str(folder)]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("missing", ["enc_devices.txt", "enc_noise.txt", "run.log"])
def test_enc_fails_on_a_missing_file(tmp_path, capsys, missing):
    folder = copy_case(tmp_path)
    os.remove(folder / missing)
    assert post.main(["enc", "--dir", str(folder)]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("change", [
    ("enc_node 1 1.142 0.585 0.7997 0.8178 0.4278 1.1216\n", ""),
    ("onoise_total = 1.0000000000e-02", "onoise_total = garbled"),
    ("onoise_total_rc_xshaper_xra = 4.0000000000e-03", "onoise_total_rc_xshaper_xra = 4.0000000000e-02"),
])
def test_enc_fails_on_garbled_or_incomplete_results(tmp_path, capsys, change):
    folder = copy_case(tmp_path)
    for name in ("run.log", "enc_devices.txt"):
        (folder / name).write_text((folder / name).read_text().replace(*change))
    assert post.main(["enc", "--dir", str(folder)]) == 1
    assert capsys.readouterr().out == ""


def test_contributions_keep_whole_devices_only():
    total, devices = read_contributions(f"{GOOD}/enc_devices.txt")
    assert total == pytest.approx(0.01)
    assert "m.xdut.xcore.xm1.msky130_fd_pr__pfet_01v8" in devices
    assert not any(name.endswith(("1overf", ".id", "_thermal")) for name in devices)


def test_device_paths_and_groups():
    assert figures.noise_group(figures.device_path("rc_xshaper_xrab")) == "res_rab"
    assert figures.noise_group(figures.device_path("rc_xshaper_xra")) == "res_ra_rb"
    assert figures.noise_group(figures.device_path("rc_xshaper_xrb7")) == "res_ra_rb"
    assert figures.noise_group(figures.device_path("rc_xshaper_xrp3")) == "res_rp"
    assert figures.noise_group(figures.device_path("rc_xshaper_xr1f12")) == "res_r1"
    assert figures.noise_group(figures.device_path("m.xdut.xshaper.xrbk1p.msky130_fd_pr__pfet_01v8")) == "bias_filters"
    assert figures.noise_group(figures.device_path("m.xdut.xshaper.xr1s3n.msky130_fd_pr__nfet_01v8")) == "s1"
    assert figures.noise_group(figures.device_path("r.xdut.xshaper.xr1b3a.rend1")) == "res_r1"
    assert figures.noise_group(figures.device_path("m.xdut.xcsa.xnref.msky130_fd_pr__nfet_01v8")) == "csa_reference"
    assert figures.noise_group(figures.device_path("m.xben.x0.msky130_fd_pr__nfet_01v8")) == "other"


# companion check on the kit itself

def load_companions():
    spec = importlib.util.spec_from_file_location("make_companions", "scripts/make_companions.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def kit_deck(corner, with_companion):
    combined = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")
    res, cap = corner
    companions = load_companions()
    lines = [
        "kit poly resistor with its noise companion",
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {combined}/continuous/parameters_fet_tt.spice",
        f".include {combined}/continuous/parameters_res_{res}.spice",
        f".include {combined}/continuous/parameters_cap_{cap}.spice",
        f".include {combined}/continuous/models_global.spice",
        f".include {combined}/continuous/models_resistors.spice",
        f".include {combined}/continuous/models_capacitors.spice",
        ".temp 27",
        companions.BODY_FUNCTION,
        "Iin 0 a dc 0 ac 1",
        "xr a 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=135.6",
    ]
    if with_companion:
        lines += [
            "Rc cn 0 {xhigh_body(0.35, 135.6)}",
            "Vc cn 0 0",
            "Fc xr.t1 xr.t2 Vc 1",
        ]
    lines += [
        ".control",
        "ac lin 1 1k 1k",
        "let r = mag(v(a))",
        "echo \"resistance $&r\"",
        "noise v(a) Iin lin 1 1k 1k",
        "setplot noise1",
        "let density = onoise_spectrum",
        "echo \"density $&density\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_kit_deck(tmp_path, corner, with_companion):
    deck = tmp_path / "kit.sp"
    deck.write_text(kit_deck(corner, with_companion))
    # start-up file as signoff writes it for the kit, so that sizes are read in microns
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=300,
                            cwd=tmp_path, env=environment)
    assert result.returncode == 0, result.stdout + result.stderr
    values = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] in ("resistance", "density"):
            values[fields[0]] = float(fields[1])
    assert set(values) == {"resistance", "density"}, result.stdout
    return values["resistance"], values["density"]


@pytest.mark.parametrize("corner, expected_ohm", [(("nom", "nom"), 1.0e6), (("high", "high"), 1.15e6)])
def test_companion_gives_a_kit_resistor_its_thermal_noise(tmp_path, corner, expected_ohm):
    print(f"kit resistor at res {corner[0]}, with and without its companion")
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    assert os.path.isdir(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined"))
    resistance, density = run_kit_deck(tmp_path, corner, True)
    assert resistance == pytest.approx(expected_ohm, rel=0.02)
    thermal = math.sqrt(4 * BOLTZMANN * 300.15 * resistance)
    assert density == pytest.approx(thermal, rel=0.005)

    # the kit alone leaves the body silent
    _, silent = run_kit_deck(tmp_path, corner, False)
    assert silent < 0.1 * thermal
