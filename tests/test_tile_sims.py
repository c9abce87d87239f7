"""The decap's, the PNP diode's and the pfet mirror's bench figures at tt and 27 C against hand calculations.

The benches run under `signoff sim` on the extracted tiles, as sign-off runs them. The hand figures
take the kit's own constants: the MIM capacitor's 2.00 fF a um2 and 0.19 fF a um of edge (the typical
capacitor corner of the kit's linear R and C parameters), and the 3.4 um PNP's band gap of 1.125 eV,
XTI of 5 and emission coefficient of 1.0009 (the kit's continuous bipolar models).
"""
import csv
import math
import subprocess

import pytest

from eisberg.spice.readers import printed_figures

CORNER = "tt_27_1v80"
KELVIN = 300.15
THERMAL = 8.617333e-5 * KELVIN

MIM_AREA_FF = 2.00
MIM_EDGE_FF = 0.19
PNP_GAP = 1.125
PNP_XTI = 5.0
PNP_EMISSION = 1.0009


def bench_values(root, bench, *options):
    """{row: [values]} of one bench at tt from `signoff sim` on the extracted tile."""
    for cell in ("decap_mim", "diode_pnp"):
        assert (root / "build" / "mag" / f"{cell}.mag").is_file(), f"{cell} is not built; run make first"
    subprocess.run(["signoff", "sim", "signoff/tiles.toml", bench, "--corner", CORNER] + list(options), cwd=root,
                   check=True, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    found = {}
    with (root / "build" / "signoff" / f"tiles.sim.{bench}" / "spec" / "values.csv").open() as handle:
        for row in csv.DictReader(handle):
            found.setdefault(row["row"], []).append(float(row["value"]))
    print(f"{bench}: {found}")
    return found


def agrees(value, hand, tolerance):
    return abs(value - hand) <= tolerance * abs(hand)


def test_agreement_catches_a_factor_of_two_and_a_swapped_sign():
    assert agrees(1.05, 1.0, 0.10) and not agrees(2.0, 1.0, 0.10) and not agrees(0.5, 1.0, 0.10)
    assert not agrees(1.9, -1.9, 0.05)


def test_decap_against_the_kits_area_and_edge_capacitance(root):
    # Four units of 10 by 10 um: 200 fF of area and 7.6 fF of edge each
    units, side = 4, 10.0
    hand = units * (MIM_AREA_FF * side * side + MIM_EDGE_FF * 4 * side) / 1000
    capacitance = bench_values(root, "decap")["decap_capacitance"][0]
    print(f"decap: {capacitance:.4f} pF extracted, {hand:.4f} pF by hand")
    assert agrees(capacitance, hand, 0.10)


def test_pnp_against_kt_over_q(root):
    # Between 1 and 10 uA, n kT/q ln 10; against temperature, (Vbe - Eg - XTI kT/q) / T at 1 uA
    found = bench_values(root, "pnp", "--at", "temp=27")
    low, high = found["pnp_vbe"]
    step = PNP_EMISSION * THERMAL * math.log(10) * 1e3
    slope = (low / 1e3 - PNP_GAP - PNP_XTI * THERMAL) / KELVIN * 1e3
    print(f"pnp: {found['pnp_delta_vbe'][0]:.3f} mV against {step:.3f} mV, "
          f"{found['pnp_slope'][0]:.4f} mV/K against {slope:.4f} mV/K by hand")
    assert low < high
    assert agrees(found["pnp_delta_vbe"][0], step, 0.05)
    assert agrees(found["pnp_slope"][0], slope, 0.05)


def test_pfet_mirror_against_its_output_devices(root):
    # The fit's output resistance against the inverse of the output devices' summed gds at the middle of the
    # sweep, and the largest ratio error against the drop from VSG down to the sweep's least 0.5 V over it
    bench_values(root, "mirror_p")
    log = root / "build" / "signoff" / "tiles.sim.mirror_p" / "spec" / "mirror_p" / CORNER / "command.log"
    found = printed_figures(log)
    resistance = found["rout_gds_kohm"] * 1e3
    error = (found["vin_mv"] / 1e3 - 0.5) / resistance / 20e-6 * 100
    print(f"mirror_pfet: {found['rout_kohm']:.1f} kOhm by the fit, {resistance / 1e3:.1f} kOhm from gds; "
          f"{found['ratio_error_pct']:.3f}% by the sweep, {error:.3f}% by hand")
    assert agrees(found["rout_kohm"], resistance / 1e3, 0.15)
    assert agrees(found["ratio_error_pct"], error, 0.15)
