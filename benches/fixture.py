"""Bench pieces around mt_lane: transmitter, board, drop 2, clocks, bias, codes and supplies."""

import numpy as np

UI = 500e-12
PERIOD = 2 * UI
CLOCK_EDGE = 50e-12
TX_EDGE = 60e-12
TX_SWING = 0.4          # open-circuit volts a side: 800 mVppd into 100 ohm from 50 ohm a side
TX_CM = 1.2
FIRST_CLOCK = 2e-9      # first CLK rise at the pins
RESET_RELEASE = 4.5e-9

CODE_BUSES = {"CTLE": 3, "GAIN": 5, "PRE": 6, "C1": 6, "C2": 5, "C3": 5,
              "TME": 5, "TEE": 5, "TMO": 5, "TEO": 5, "MGE": 6, "MGO": 6, "MW": 2}
# the margin DACs' codes are signed, -31..31: bits 0..4 the magnitude, bit 5 set for a negative code
SIGNED_BUSES = ("MGE", "MGO")
# codes that default to 0 when a caller leaves them out
OPTIONAL_BUSES = ("MGE", "MGO", "MW")
LANE_PINS = ("PADP PADN CLK CLKB CLKPRE CLKPREB IBIAS RSTB CAL "
             "CTLE_0 CTLE_1 CTLE_2 GAIN_0 GAIN_1 GAIN_2 GAIN_3 GAIN_4 "
             "PRE_0 PRE_1 PRE_2 PRE_3 PRE_4 PRE_5 C1_0 C1_1 C1_2 C1_3 C1_4 C1_5 "
             "C2_0 C2_1 C2_2 C2_3 C2_4 C3_0 C3_1 C3_2 C3_3 C3_4 S2 S3 "
             "TME_0 TME_1 TME_2 TME_3 TME_4 TEE_0 TEE_1 TEE_2 TEE_3 TEE_4 "
             "TMO_0 TMO_1 TMO_2 TMO_3 TMO_4 TEO_0 TEO_1 TEO_2 TEO_3 TEO_4 SEL "
             "MGE_0 MGE_1 MGE_2 MGE_3 MGE_4 MGE_5 MGO_0 MGO_1 MGO_2 MGO_3 MGO_4 MGO_5 MW_0 MW_1 "
             "DOUT_0 DOUT_1 DOUT_2 DOUT_3 DOUT_4 DOUT_5 DOUT_6 DOUT_7 WCLK VDD VSS")

# The four phases: name and rising-edge offset in the period
PHASES = (("CLK", 0.0), ("CLKB", UI), ("CLKPRE", -UI / 2), ("CLKPREB", UI / 2))


def pwl(name, plus, minus, times, values):
    points = " ".join(f"{t:.6e} {v:.6g}" for t, v in zip(times, values))
    return f"{name} {plus} {minus} PWL({points})"


def clock_sources(stop, jitter):
    """Each phase as a 0..VDD square wave through 50 ohm. jitter(n) gives the shift of grid edge n (every UI/2)."""
    lines = []
    for name, offset in PHASES:
        first = FIRST_CLOCK + offset
        edges = []
        for m in range(int(np.floor(-first / PERIOD)) - 1, int(np.ceil((stop - first) / PERIOD)) + 1):
            edges += [(first + m * PERIOD, True), (first + UI + m * PERIOD, False)]
        edges = sorted((time, rising) for time, rising in edges if CLOCK_EDGE < time < stop)
        times, values = [0.0], ["0" if edges[0][1] else "vdd"]
        for time, rising in edges:
            centre = time + jitter(int(round(time / (UI / 2))))
            times += [centre - CLOCK_EDGE / 2, centre + CLOCK_EDGE / 2]
            values += ["0", "vdd"] if rising else ["vdd", "0"]
        points = " ".join(f"{t:.6e} {{{v}}}" for t, v in zip(times, values))
        lines.append(f"v{name.lower()} {name.lower()}_src 0 PWL({points})")
        lines.append(f"r{name.lower()} {name.lower()}_src {name} 50")
    return lines


def tx_sources(bits, launch, edge=TX_EDGE):
    """Differential NRZ from 50 ohm a side, bit k launched at launch + k UI, linear edges of width edge. Until
    the first bit the transmitter sits at its midpoint, the pattern's mean: a start from the first bit's level
    would be a long run, whose slow tail through the channel (skin effect) still moved the integrators by
    10 to 20 mV some 20 ns later."""
    level = np.where(np.asarray(bits) > 0, 1.0, -1.0)
    times, values = [0.0, launch - edge / 2, launch + edge / 2], [0.0, 0.0, level[0]]
    for k in range(1, len(level)):
        if level[k] != level[k - 1]:
            start = launch + k * UI - edge / 2
            times += [start, start + edge]
            values += [level[k - 1], level[k]]
    times.append(launch + len(level) * UI + 1e-9)
    values.append(level[-1])
    return _transmitter(times, values)


def _transmitter(times, levels):
    """Both sides from 50 ohm behind the transmitter's 200 fF pads; levels are +-1 a bit."""
    levels = np.asarray(levels)
    return [pwl("vtxp", "txp_src", "0", times, TX_CM + TX_SWING * levels),
            pwl("vtxn", "txn_src", "0", times, TX_CM - TX_SWING * levels),
            "rtxp txp_src txp 50", "rtxn txn_src txn 50",
            "ctxp txp 0 200f", "ctxn txn 0 200f"]


def board(term="mt_term"):
    """Segment A to drop 1 (this receiver), segment B on to drop 2, a line a side."""
    return ["xlap txp padp mt_line_a", "xlan txn padn mt_line_a",
            "xlbp padp drop2p mt_line_b", "xlbn padn drop2n mt_line_b",
            f"xdrop2 drop2p drop2n vcm2 vdd 0 {term}"]


def tx_pulses(launches, tail_from, stop, edge=TX_EDGE, before=-1.0):
    """Zeros (or the level before, 0 for the transmitter's midpoint), with a one of 1 UI launched at each time
    given, then 1100 repeated from tail_from to stop. The 1100 tail has no content at DC, so the channel's slow
    tail (skin effect) does not bias its midpoint the way it biases a run of ones that has not settled."""
    times, values = [0.0], [before]
    for launch in launches:
        times += [launch - edge / 2, launch + edge / 2, launch + UI - edge / 2, launch + UI + edge / 2]
        values += [-1.0, 1.0, 1.0, -1.0]
    start = tail_from
    while start < stop:
        times += [start - edge / 2, start + edge / 2, start + 2 * UI - edge / 2, start + 2 * UI + edge / 2]
        values += [values[-1] if start == tail_from else -1.0, 1.0, 1.0, -1.0]
        start += 4 * UI
    return _transmitter(times, values)


def noise_sources(sigma, stop, rng, step=50e-12):
    """Differential current noise into the pads: Gaussian samples every step, joined by straight lines."""
    times = np.arange(int(stop / step) + 2) * step
    values = rng.standard_normal(times.size) * sigma
    return [pwl("inoisep", "0", "padp", times, values), pwl("inoisen", "0", "padn", times, -values)]


def bus_word(bus, value):
    """The bits a code drives on its pins: unsigned as is, a margin code as sign and magnitude."""
    width = CODE_BUSES[bus]
    if bus in SIGNED_BUSES:
        limit = 2 ** (width - 1) - 1
        if not -limit <= value <= limit:
            raise ValueError(f"code {bus}={value} is outside -{limit}..{limit}")
        return abs(value) | (2 ** (width - 1) if value < 0 else 0)
    if not 0 <= value < 2 ** width:
        raise ValueError(f"code {bus}={value} is outside {width} bits")
    return value


def code_sources(codes):
    """DC levels on the code pins. codes: bus name -> integer, plus S2, S3, SEL, CAL as 0/1.

    MGE and MGO are signed (-31..31), MW is 0..3 (bit 0 MW_0); these three are 0 when absent.
    """
    lines = []
    for bus, width in CODE_BUSES.items():
        value = bus_word(bus, int(codes.get(bus, 0) if bus in OPTIONAL_BUSES else codes[bus]))
        for bit in range(width):
            lines.append(f"v{bus.lower()}{bit} {bus}_{bit} 0 {{{'vdd' if value >> bit & 1 else 0}}}")
    for pin in ("S2", "S3", "SEL", "CAL"):
        lines.append(f"v{pin.lower()} {pin} 0 {{{'vdd' if codes.get(pin, 0) else 0}}}")
    return lines


def supplies():
    return ["vdd vdd 0 {vdd}",
            "ibias vdd ibias 100u", "rbias vdd ibias 100k",
            f"vrstb rstb 0 PWL(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 50e-12:.4e} {{vdd}})"]


def lane_instance(instance="xlane", cell="mt_lane"):
    return [f"{instance} {LANE_PINS.replace('VDD VSS', 'vdd 0')} {cell}"]
