from bomret.run import ngspice, printed
from bomret.trip import trip_level
from bomret.waveform import read_wrdata

# evaluation phases as the logic makes them while armed: power for 500 ns, then fire
DRIVE = """\
.param vrun=1.8 code0=0 code1=0 code2=0 code3=0 code4=0
.param vstart=0.9 vstop=0.9 tramp=1u

* SUPPLY
Vdd vdd 0 {vrun}
Vss vss 0 0

* EVALUATION PHASES
Varm arm_in 0 PWL(0 0 40n 0 41n {vrun})
Vpower power_in 0 PULSE(0 {vrun} 50n 1n 1n 499n 1u)
Vfire fire_in 0 PULSE(0 {vrun} 550n 1n 1n 499n 1u)
Xarm arm_in vss vss vdd vdd arm sky130_fd_sc_hd__buf_2
Xpower power_in vss vss vdd vdd power sky130_fd_sc_hd__buf_2
Xfire fire_in vss vss vdd vdd fire sky130_fd_sc_hd__buf_2

* TRIM CODE
Vcode0 code0_in 0 {code0*vrun}
Vcode1 code1_in 0 {code1*vrun}
Vcode2 code2_in 0 {code2*vrun}
Vcode3 code3_in 0 {code3*vrun}
Vcode4 code4_in 0 {code4*vrun}
Xcode0 code0_in vss vss vdd vdd sel0 sky130_fd_sc_hd__buf_1
Xcode1 code1_in vss vss vdd vdd sel1 sky130_fd_sc_hd__buf_1
Xcode2 code2_in vss vss vdd vdd sel2 sky130_fd_sc_hd__buf_1
Xcode3 code3_in vss vss vdd vdd sel3 sky130_fd_sc_hd__buf_1
Xcode4 code4_in vss vss vdd vdd sel4 sky130_fd_sc_hd__buf_1

* SENSE PIN
* The tester forces the pin through 1 kOhm; the ramp uses the same path.
Vsense sense_in 0 PWL(0 {vstart} {tramp} {vstop})
Rsense sense_in vgnd 1k

* DETECTOR AND LOAD
Xdetector vgnd power fire arm sel0 sel1 sel2 sel3 sel4 above vdd vss detector
Xload above vss vss vdd vdd above_n sky130_fd_sc_hd__inv_1
"""

# one evaluation with the pin forced to half the supply, bits kept most significant first
SEARCH = """\
let code = 0
let bit = 16
let trials = 0
while trials lt 5
  let trial = code + bit
{bits}
  alterparam vrun = 1.8
  alterparam vstart = 0.9
  alterparam vstop = 0.9
  reset
  option temp = 27
  tran 5n 1.1u
  meas tran above_end find v(above) at=1.05u
  if above_end gt 0.9
    let code = trial
  end
  let bit = bit / 2
  let trials = trials + 1
end
echo "trim_code = $&code"
"""

SET_BITS = "\n".join(
    f"  let b{k} = floor(trial / {2 ** k}) - 2 * floor(trial / {2 ** (k + 1)})\n"
    f"  alterparam code{k} = $&b{k}" for k in range(5))

WINDOW = 0.045   # of vdd either side of the nominal tap
RATE = 0.003     # of vdd per evaluation period


def ramp(name, vdd, temp, code_vector, wave_file):
    """Control lines for a slow rising ramp on the sense pin with a code held."""
    lines = [f"let trial = {code_vector}", SET_BITS.replace("  ", "")]
    lines += [
        f"let tap = 0.40 + 0.2 * trial / 31",
        f"let vstart_{name} = {vdd} * (tap - {WINDOW})",
        f"let vstop_{name} = {vdd} * (tap + {WINDOW})",
        f"alterparam vrun = {vdd}",
        f"alterparam vstart = $&vstart_{name}",
        f"alterparam vstop = $&vstop_{name}",
        f"alterparam tramp = {2 * WINDOW / RATE:.1f}u",
        "reset",
        f"option temp = {temp}",
        f"tran 10n {2 * WINDOW / RATE:.1f}u",
        f"wrdata {wave_file} v(vgnd) v(above)",
    ]
    return "\n".join(lines)


def deck(title, header, netlist, root, body_control):
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {root}/spice/detector.spice",
        DRIVE,
        ".options klu",
        ".save v(vgnd) v(above)",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        body_control,
        ".endc",
        ".end",
        "",
    ])


def search_control():
    return SEARCH.format(bits=SET_BITS)


def trim_and_ramp(corner, root, untrimmed_code=None, name="trim"):
    """Trim search at 1.80 V and 27 C, then slow ramps at the corner with the code held.

    Returns the code and the trips (share of vdd) keyed "trimmed" and, when an
    untrimmed code is given, "untrimmed".
    """
    ramps = {"trimmed": "code"}
    if untrimmed_code is not None:
        ramps["untrimmed"] = str(untrimmed_code)
    control = [search_control()]
    control += [ramp(label, corner["vdd"], corner["temp"], code, f"{label}.txt") for label, code in ramps.items()]
    text = deck("trim search and slow ramp", corner["header"], corner["netlist"], root, "\n".join(control))
    log = ngspice(text, corner["dir"], name)

    trips = {}
    for label in ramps:
        wave = read_wrdata(corner["dir"] / f"{label}.txt", ["v(vgnd)", "v(above)"])
        trips[label] = trip_level(wave["time"], wave["v(vgnd)"], wave["v(above)"], corner["vdd"], "rise")
    return int(printed(log, "trim_code")), trips
