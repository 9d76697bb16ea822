import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from bomret.noise import input_referred, integrate, integration_phase, ktc_volts, read_noise   # noqa: E402
from bomret.run import BenchError, environment, ngspice, printed, run_bench   # noqa: E402
from bomret.waveform import read_wrdata   # noqa: E402

CODE = 16                 # the mid code, sel4 alone
SENSE_OVER_TAP = 0.01     # of vdd, so that the firing decides at once
HOLD_OHMS = 100           # bench loads that hold the comparator outputs
F_LOW = 1.0               # Hz
F_TOP = 100e9             # Hz, far above every pole of both benches
BUDGET_3SIGMA = 0.004     # of vdd, the comparator noise share of the trip budget
KTC_RANGE = (0.8, 1.1)    # ladder noise over root kT/C of the filter
POLY_SHARE_MIN = 0.5      # share of the noise power at n93 from res_high_po
SWEEP = f"dec 10 {F_LOW:g} {F_TOP:g} 1"

# one .noise point per device and the ladder's resistors picked by their paths
LADDER_GROUPS = {"poly": (".xdet.xladder.", ".xdet.xrtest.")}
COMPARATOR_GROUPS = {"comparator": (".xdet.xcomp.",), "source": ("onoise_rsense",)}

REF_VDSAT_N = "@m.xrefn.msky130_fd_pr__nfet_01v8[vdsat]"
SATURATION_MARGIN = 0.05   # V of pair drain-source voltage above the reference's saturation voltage


def reference():
    """A bench copy of the comparator's input nfet on nets of its own, gate at the sense voltage.

    Device names inside the cells change when a block is extracted, so the
    pair's saturation voltage is read from this copy, sized as the schematic.
    """
    text = (ROOT / "spice" / "comparator.spice").read_text()
    found = re.findall(r"^xinp\s+xn\s+inp\s+tail\s+vss\s+(sky130_fd_pr__nfet_01v8\s+.*)$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError("spice/comparator.spice holds no single input nfet xinp")
    return [
        "* REFERENCE DEVICE",
        "* Outside the detector: the comparator's input nfet with its gate at the sense voltage.",
        "Vrefg refg 0 {vsense}",
        f"xrefn vdd refg vss vss {found[0].strip()}",
    ]


def pins(corner, subckt, extra_ports=""):
    """Bench around the detector: supply, code 16, test mode off, header on, every pin through 1 kOhm."""
    code_bits = [(CODE >> k) & 1 for k in range(5)]
    lines = [
        ".param vrun={:.4f} vsense={:.4f}".format(corner["vdd"], (0.5 + SENSE_OVER_TAP) * corner["vdd"]),
        "",
        "* SUPPLY",
        "Vdd vdd 0 {vrun}",
        "Vss vss 0 0",
        "",
        "* PINS",
        "* Each pin is driven through 1 kOhm. Power is high, so the header is on.",
        "Vpower power_in 0 {vrun}",
        "Rpower power_in power 1k",
        "Varm arm_in 0 {vrun}",
        "Rarm arm_in arm 1k",
        "Rshift shift vss 1k",
    ]
    for k, bit in enumerate(code_bits):
        lines.append(f"Vsel{k} sel{k}_in 0 {{{bit}*vrun}}")
        lines.append(f"Rsel{k} sel{k}_in sel{k} 1k")
    lines += [
        "",
        "* SENSE PIN",
        "* The tester forces the pin through 1 kOhm.",
        "Vsense sense_in 0 dc {vsense} ac 1",
        "Rsense sense_in vgnd 1k",
        "",
        "* DETECTOR",
        f"Xdet vgnd power fire arm shift sel0 sel1 sel2 sel3 sel4 above vdd vss{extra_ports} {subckt}",
        "",
    ] + reference()
    return lines


def firing_deck(corner):
    """Ladder noise at n93 before the clock, then the comparator firing."""
    lines = [
        "ladder noise and comparator firing",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        f".include {ROOT}/spice/detector.spice",
    ]
    lines += pins(corner, "detector")
    lines += [
        "",
        "* CLOCK",
        "* Low through the operating point and the .noise, then one firing.",
        "Vfire fire_in 0 PULSE(0 {vrun} 2n 100p 100p 6n 20n)",
        "Rfire fire_in fire 1k",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "let vtap = v(xdet.n93)",
        "let cfilter = @c.xdet.xcf.c1[capacitance]",
        'echo "vtap_v = $&vtap"',
        'echo "cfilter_f = $&cfilter"',
        "",
        "* LADDER NOISE AT THE TAP",
        f"noise v(xdet.n93) Vsense {SWEEP}",
        "let total = onoise_total",
        'echo "ngspice_ladder_v = $&total"',
        "setplot previous",
        "wrdata ladder.txt all",
        "",
        "* FIRING",
        "save v(xdet.fire_d) v(xdet.outp) v(xdet.outn)",
        "tran 2p 8n 0 2p",
        "wrdata firing.txt v(xdet.fire_d) v(xdet.outp) v(xdet.outn)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def probe_subckt(text):
    """The detector with its comparator outputs as two more ports, nothing else changed."""
    head = re.compile(r"^\.subckt detector (.*)$", re.MULTILINE)
    if len(head.findall(text)) != 1 or len(re.findall(r"^\.ends detector\s*$", text, re.MULTILINE)) != 1:
        raise BenchError("spice/detector.spice does not hold exactly one detector subcircuit")
    if not re.search(r"^xcomp vgnd n93 fire_d outp outn vdd vss comparator\s*$", text, re.MULTILINE):
        raise BenchError("the detector's comparator is no longer on nets outp and outn")
    text = head.sub(r".subckt detector_probe \1 outp outn", text)
    return re.sub(r"^\.ends detector\s*$", ".ends detector_probe", text, flags=re.MULTILINE)


def comparator_deck(corner, probe, vhold):
    """The comparator at mid-integration, its outputs held, inputs at the tap.

    At DC with the clock high a StrongARM sits decided, or at its balanced point
    with the pair starved into triode, so neither is the integration phase. The
    outputs are held at their mid-integration common mode instead, which keeps
    the pair saturated with the latch nfets as cascodes.
    """
    lines = [
        "comparator noise at mid-integration",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        f".include {probe}",
    ]
    lines += pins(corner, "detector_probe", extra_ports=" outp outn")
    lines += [
        "",
        "* CLOCK",
        "* High, as in the integration phase.",
        "Vfire fire_in 0 {vrun}",
        "Rfire fire_in fire 1k",
        "",
        "* OUTPUT HOLD",
        "* Holds both outputs at mid-integration so the latch does not regenerate at DC.",
        f"Vhold hold 0 {vhold:.4f}",
        f"Rholdp hold outp {HOLD_OHMS}",
        f"Rholdn hold outn {HOLD_OHMS}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "* both inputs at the tap: the sense pin follows n93",
        "op",
        "let vtap = v(xdet.n93)",
        "alterparam vsense = $&vtap",
        "reset",
        "op",
        "let split = v(outp) - v(outn)",
        "let offset = v(vgnd) - v(xdet.n93)",
        "let vds_p = v(xdet.xcomp.xn) - v(xdet.xcomp.tail)",
        "let vds_n = v(xdet.xcomp.xp) - v(xdet.xcomp.tail)",
        f"let vdsat = {REF_VDSAT_N}",
        'echo "split_v = $&split"',
        'echo "offset_v = $&offset"',
        'echo "vds_p_v = $&vds_p"',
        'echo "vds_n_v = $&vds_n"',
        'echo "vdsat_v = $&vdsat"',
        f"noise v(outp, outn) Vsense {SWEEP}",
        "setplot previous",
        "wrdata comparator.txt all",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def main():
    # The comparator figure is an estimate. ngspice has no periodic noise analysis, so the
    # pair's noise is referred to the input and integrated up to 1/(2 T_int), with T_int
    # from a transient of the detector firing. The ladder's noise at n93 must come near
    # kT/C of the filter and mostly from res_high_po, or the kit's resistors are silent.
    corner = environment()
    vdd, temp, folder = corner["vdd"], corner["temp"], corner["dir"]

    # LADDER AND FIRING
    log = ngspice(firing_deck(corner), folder, "firing")
    cfilter = printed(log, "cfilter_f")

    ladder = read_noise(folder / "ladder.txt", LADDER_GROUPS)
    freq = ladder["frequency"]
    total = integrate(freq, [s * s for s in ladder["onoise"]], F_LOW, F_TOP)
    poly = integrate(freq, ladder["poly"], F_LOW, F_TOP)
    ngspice_total = printed(log, "ngspice_ladder_v")
    if abs(math.sqrt(total) / ngspice_total - 1) > 0.03:
        raise BenchError(f"ladder noise {math.sqrt(total):.4g} V differs from ngspice's own {ngspice_total:.4g} V")
    ktc = ktc_volts(temp, cfilter)
    ladder_v = math.sqrt(total)
    ratio = ladder_v / ktc
    poly_share = poly / total

    names = ["v(xdet.fire_d)", "v(xdet.outp)", "v(xdet.outn)"]
    wave = read_wrdata(folder / "firing.txt", names)
    t_int, hold = integration_phase(wave["time"], *(wave[n] for n in names), vdd)

    # COMPARATOR AT MID-INTEGRATION
    probe = folder / "detector_probe.spice"
    probe.write_text(probe_subckt((ROOT / "spice" / "detector.spice").read_text()))
    log = ngspice(comparator_deck(corner, probe, hold), folder, "comparator")
    if abs(printed(log, "split_v")) > 0.01 or abs(printed(log, "offset_v")) > 1e-4:
        raise BenchError("the comparator's bias point is not balanced; see comparator.log")
    vds = min(printed(log, "vds_p_v"), printed(log, "vds_n_v"))
    if vds < printed(log, "vdsat_v") + SATURATION_MARGIN:
        raise BenchError(f"the input pair is not saturated at mid-integration: {vds:.3f} V across it")

    spectra = read_noise(folder / "comparator.txt", COMPARATOR_GROUPS)
    freq, f_noise = spectra["frequency"], 1 / (2 * t_int)

    def referred_volts(label):
        density = input_referred(spectra[label], spectra["onoise"], spectra["inoise"])
        return math.sqrt(integrate(freq, density, F_LOW, f_noise))

    comparator_v = referred_volts("comparator")
    source_v = referred_volts("source")
    # the differential gain is gm of one pair side times one hold load; read at 10 MHz, above the 1/f corner
    mid = min(range(len(freq)), key=lambda k: abs(math.log(freq[k] / 1e7)))
    gm = spectra["onoise"][mid] / spectra["inoise"][mid] / HOLD_OHMS

    sigma = math.hypot(comparator_v, ladder_v) / vdd
    print("note: the comparator noise is an ESTIMATE from .noise at a linearised mid-integration point")
    print(f"t_int_ps = {1e12 * t_int:.1f}")
    print(f"noise_bandwidth_mhz = {1e-6 * f_noise:.0f}")
    print(f"hold_v = {hold:.3f}")
    print(f"pair_gm_us = {1e6 * gm:.1f}")
    print(f"comparator_uv = {1e6 * comparator_v:.1f}")
    print(f"source_uv = {1e6 * source_v:.1f}")
    print(f"ladder_uv = {1e6 * ladder_v:.1f}")
    print(f"ktc_uv = {1e6 * ktc:.1f}")
    print(f"ladder_ktc_ratio = {ratio:.3f}")
    print(f"ladder_poly_share = {poly_share:.3f}")
    print(f"sigma_vdd = {sigma:.6f}")
    print(f"three_sigma_vdd = {3 * sigma:.6f}")

    if poly_share < POLY_SHARE_MIN:
        raise BenchError(f"res_high_po makes no noise in ngspice: the resistors give {poly_share:.2f} "
                         f"of the noise power at n93, under {POLY_SHARE_MIN}")
    if not KTC_RANGE[0] <= ratio <= KTC_RANGE[1]:
        raise BenchError(f"the noise at n93 is {ratio:.2f} of root kT/C of the filter, "
                         f"outside {KTC_RANGE[0]} to {KTC_RANGE[1]}")
    if 3 * sigma > BUDGET_3SIGMA:
        print(f"three sigma {3 * sigma:.5f} VDD is over the budget of {BUDGET_3SIGMA} VDD")


if __name__ == "__main__":
    run_bench("noise", main)
