# ------------------------------------------------------------------------------
# test_gmid_checks.py: gm/ID lookups against simulation and hand figures
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from llascasizer import decks, prediction, tables
from llascasizer import kit as kitmod

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


@pytest.fixture(scope="module")
def tt(kit):
    return tables.load("tt", TABLES, kit)


def run(kit, folder, title, circuit, control, corner="tt"):
    """Figures of one deck at a table corner, run beside the kit's .spiceinit; any trouble fails."""
    chosen = tables.CORNERS[corner]
    text = "\n".join([title, kit.model_lines(chosen.process)[0], f".temp {chosen.temp_c:g}", *circuit,
                      ".control", "set num_threads=1", *control, ".endc", ".end"])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "check.sp").write_text(text)
    kit.place_spiceinit(folder)
    status, log = decks.ngspice("check.sp", folder, kit.environment(), timeout_s=300)
    figures, problems = decks.parse(log)
    assert status == 0 and problems == [], problems
    return figures


# ------------------------------------------------------------------------------
# prediction of untabulated devices
# ------------------------------------------------------------------------------
def test_prediction_of_untabulated_devices(kit, tmp_path, capsys):
    devices = list(prediction.DEVICES)
    found = prediction.errors(prediction.predict(devices, TABLES, kit),
                              prediction.simulate(devices, tmp_path, kit))
    with capsys.disabled():
        print("\n" + prediction.report(found))
    unlisted, stale = prediction.judge(found, prediction.listed(ROOT / "signoff" / "pending"))
    assert unlisted == [], f"misses not listed in signoff/pending: {unlisted}"
    assert stale == [], f"listed in signoff/pending but within the limit: {stale}"


# ------------------------------------------------------------------------------
# hand calculations
# ------------------------------------------------------------------------------
def test_ft_against_hand_calculation(tt):
    # Operating point of nmos W = 2 um, L = 0.5 um, two fingers, VGS = VDS = 0.6 V
    # at tt, from ngspice's 'show all': gm = 0.367994 mS, cgg = 6.92344 fF,
    # cgsol = 1.06907 fF, cgdol = 1.01524 fF. By hand, fT = gm / (2 pi Cgg)
    # = 0.367994e-3 / (2 pi x 9.00775e-15) = 6.502 GHz, which is also PSP's fug.
    point = tt.lookup("nmos", 2.0, 0.5, vgs=0.6, vds=0.6, vsb=0.0, fingers=2)
    assert point.ft_hz == pytest.approx(6.502e9, rel=0.03)
    assert point["cgg"] == pytest.approx(9.008e-15, rel=0.03)


def test_weak_inversion_gm_id_against_hand_calculation(tt):
    # Deep in weak inversion gm/ID = 1 / (n UT), with n between 1.1 and 1.6.
    thermal = BOLTZMANN * (27 + 273.15) / CHARGE
    point = tt.lookup("nmos", 4.0, 1.0, vgs=0.15, vds=0.6, vsb=0.0, fingers=2)
    assert 1 / (1.6 * thermal) < point.gm_id < 1 / (1.1 * thermal)


def test_thermal_noise_of_switch_against_hand_calculation(tt):
    # At VDS = 0 the channel is a resistor, so its noise is 4 k T gds.
    point = tt.lookup("nmos", 2.0, 0.5, vgs=1.2, vds=0.0, vsb=0.0, fingers=1)
    resistor = 4 * BOLTZMANN * (27 + 273.15) * point["gds"]
    assert point["sid"] == pytest.approx(resistor, rel=0.05)


# ------------------------------------------------------------------------------
# second simulations
# ------------------------------------------------------------------------------
# the pmos is driven below its source, with its well above it
SIGN = {"nmos": 1, "pmos": -1}


@pytest.mark.parametrize("kind", tables.KINDS)
def test_every_quantity_against_operating_point(tt, kit, tmp_path, kind):
    # Three fingers check the odd-count drain junction rule of the lookup.
    sign = SIGN[kind]
    device = f"@n.x1.n{kitmod.DEVICES[kind]}"
    values = ("ids", "gm", "gds", "gmb", "cgg", "cgb", "cgsol", "cgdol", "cgd", "cdd", "cdg", "cjd", "sid")
    op = run(kit, tmp_path, "quantities against one operating point",
             [f"vg g 0 {sign * 0.7125:g}", f"vd d 0 {sign * 0.525:g}", f"vb b 0 {-sign * 0.3:g}",
              f"x1 d g 0 b {kitmod.DEVICES[kind]} w=5.1u l=0.3u ng=3"],
             ["op", *[f"let v = {device}[{value}]\necho \"op.{value} = $&v\"" for value in values]])
    point = tt.lookup(kind, 5.1, 0.3, vgs=0.7125, vds=0.525, vsb=0.3, fingers=3)
    expected = {
        "id": op["op.ids"],
        "gm": op["op.gm"],
        "gds": op["op.gds"],
        "gmb": op["op.gmb"],
        "cgg": op["op.cgg"] + op["op.cgsol"] + op["op.cgdol"],
        "cgd": op["op.cgd"] + op["op.cgdol"],
        "cgb": op["op.cgb"],
        "cdd": op["op.cdd"] + op["op.cgdol"] + op["op.cjd"],
        "cdg": op["op.cdg"] + op["op.cgdol"],
        "sid": op["op.sid"],
    }
    for quantity, value in expected.items():
        assert point[quantity] == pytest.approx(abs(value), rel=0.05), quantity


# prediction devices of the cold table, by inversion region
REGIONS = {"ss_cold_n1": "weak", "ss_cold_n2": "strong", "ss_cold_p1": "strong", "ss_cold_p2": "weak"}


@pytest.mark.parametrize("name, region", REGIONS.items())
def test_saturation_voltage_against_operating_point(kit, tmp_path, name, region):
    device = {device.name: device for device in prediction.DEVICES}[name]
    sign = SIGN[device.kind]
    probe = f"@n.x1.n{kitmod.DEVICES[device.kind]}"
    op = run(kit, tmp_path, "saturation voltage against one operating point",
             [f"vg g 0 {sign * device.vgs:g}", f"vd d 0 {sign * device.vds:g}", f"vb b 0 {-sign * device.vsb:g}",
              f"x1 d g 0 b {kitmod.DEVICES[device.kind]} w={device.w_um:g}u l={device.l_um:g}u "
              f"ng={device.fingers}"],
             ["op", *[f"let v = {probe}[{value}]\necho \"op.{value} = $&v\"" for value in ("vdss", "vth")]],
             corner=device.corner)

    # weak inversion below threshold, strong inversion 0.1 V above it
    overdrive = device.vgs - abs(op["op.vth"])
    assert overdrive < 0 if region == "weak" else overdrive > 0.1, overdrive

    table = tables.load(device.corner, TABLES, kit)
    point = table.lookup(device.kind, device.w_um, device.l_um, device.vgs, device.vds, device.vsb,
                         device.fingers, quantities=["vdss"])
    assert point["vdss"] == pytest.approx(abs(op["op.vdss"]), rel=0.10)


@pytest.mark.parametrize("kind", tables.KINDS)
def test_switch_charge_against_transient(tt, kit, tmp_path, kind):
    # A slow gate ramp with drain and source held at 0 V pushes the channel
    # and overlap charge through the two sources.
    figures = run(kit, tmp_path, "switch charge against a gate ramp",
                  [f"vg g 0 pwl(0 0 100n {SIGN[kind] * 1.2:g})", "vd d 0 0", "vs s 0 0", "vb b 0 0",
                   f"x1 d g s b {kitmod.DEVICES[kind]} w=2u l=0.5u ng=1"],
                  ["tran 0.1n 100n 0 0.1n", "let channel = -(i(vd) + i(vs))",
                   "meas tran charge integ channel from=0 to=100n",
                   "echo \"ramp.charge_c = $&charge\""])
    charge = abs(figures["ramp.charge_c"])
    point = tt.lookup(kind, 2.0, 0.5, vgs=1.2, vds=0.0, vsb=0.0, fingers=1)
    assert point["qch"] + point["qov"] == pytest.approx(charge, rel=0.03)
    assert point["qch"] > 2 * point["qov"]


@pytest.mark.parametrize("frequency, part", [(1e3, "flicker"), (1e8, "thermal")])
def test_drain_noise_against_noise_analysis(tt, kit, tmp_path, frequency, part):
    # The drain current noise flows through a noiseless 1 ohm resistor, so the
    # output noise voltage density equals the current density.
    figures = run(kit, tmp_path, "drain noise against .noise",
                  ["vg g 0 dc 0.6", "vin in 0 dc 0 ac 1", "vdd dd 0 0.6", "r1 d dd 1 noisy=0",
                   "x1 d g 0 0 sg13_lv_nmos w=4u l=2u ng=2"],
                  [f"noise v(d,dd) vin lin 1 {frequency:g} {frequency:g}", "setplot noise1",
                   "let density = onoise_spectrum", "echo \"noise.density = $&density\""])
    density = figures["noise.density"] ** 2
    point = tt.lookup("nmos", 4.0, 2.0, vgs=0.6, vds=0.6, vsb=0.0, fingers=2)
    assert point["sid"] + point["sfl"] / frequency == pytest.approx(density, rel=0.05)
    dominant = point["sfl"] / frequency if part == "flicker" else point["sid"]
    assert dominant > 0.9 * density
