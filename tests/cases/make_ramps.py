"""Writes the ramp cases for the trip extractor tests (ramp_rise, ramp_fall, ramp_pulse)."""

VDD = 1.8
STEP = 0.1e-6
SAMPLES = 361


def write(name, rows):
    with open(name, "w") as handle:
        handle.write("time v(sense) v(above)\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def edge(time, start, rising):
    share = min(max((time - start) / STEP, 0.0), 1.0)
    return VDD * (share if rising else 1.0 - share)


# rising ramp at 10 mV/us, output rises at 21.6 us, sense 0.936 V (0.52 VDD)
write("ramp_rise.txt", [(k * STEP, 0.72 + 0.01e6 * k * STEP, edge(k * STEP, 21.55e-6, True))
                        for k in range(SAMPLES)])

# falling ramp at 10 mV/us, output falls at 12.6 us, sense 0.954 V (0.53 VDD)
write("ramp_fall.txt", [(k * STEP, 1.08 - 0.01e6 * k * STEP, edge(k * STEP, 12.55e-6, False))
                        for k in range(SAMPLES)])

# rising ramp with an output pulse from 9 us (0.45 VDD) to 27 us (0.55 VDD)
write("ramp_pulse.txt", [(k * STEP, 0.72 + 0.01e6 * k * STEP,
                          VDD if 9.0e-6 <= k * STEP <= 27.0e-6 else 0.0)
                         for k in range(SAMPLES)])
