# Block decks of the model

import os
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import extraction, noise, spice

HIT_CHARGE = 750.0
HIT_START = 2e-9
CHANNEL_HIT = 39e-9
ADMITTANCE_FREQUENCY = 5e6

# top-level nets, blocks and instances of each deck that the channel also has
AMPLIFIER_NETS = ["in", "out", "sf", "cal", "decision", "az1", "az1_n", "az2", "az2_n", "step", "step_n",
                  "vth", "vbp", "vbn", "vkt", "vbl", "vdda", "vddd"]
AMPLIFIER_BLOCKS = {"xcsa": "csa", "xfeedback": "feedback", "xfollower": "follower", "xcomparator": "comparator"}
COMPARATOR_NETS = ["out", "sf", "clk", "clk_ff", "az1", "az1_n", "az2", "az2_n", "step", "step_n", "decision",
                   "hit", "rst_n", "vth", "vbp", "vbn", "vkt", "vbl", "vdda", "vddd"]
COMPARATOR_BLOCKS = {"xfollower": "follower", "xcomparator": "comparator", "xphase": "phase_gen"}
COMPARATOR_INSTANCES = ["xfollower", "xcomparator", "xphase", "xlatch"]
FLIP_FLOP = "sg13g2_dfrbpq_1"

# search brackets and step counts
STEP_BRACKET = (-0.015, 0.035)
VTH_BRACKET = (0.0, 0.15)
COMPARATOR_STEPS = 12
CHANNEL_HALF_WIDTH = 300.0
CHANNEL_STEPS = 10


@dataclass
class Corner:
    name: str
    vdd: float
    vddd: float
    temp: float
    directory: Path
    header: Path
    netlist: Path

    @classmethod
    def from_environment(cls):
        keys = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VDDD", "SIGNOFF_TEMP",
                "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
        missing = [key for key in keys if not os.environ.get(key)]
        if missing:
            raise spice.SimulationError(f"the environment lacks {', '.join(missing)}")
        corner = cls(name=os.environ["SIGNOFF_CORNER"],
                     vdd=float(os.environ["SIGNOFF_VDD"]),
                     vddd=float(os.environ["SIGNOFF_VDDD"]),
                     temp=float(os.environ["SIGNOFF_TEMP"]),
                     directory=Path(os.environ["SIGNOFF_DIR"]),
                     header=Path(os.environ["SIGNOFF_HEADER"]),
                     netlist=Path(os.environ["SIGNOFF_NETLIST"]))
        for path in (corner.directory, corner.header, corner.netlist):
            if not path.exists():
                raise spice.SimulationError(f"{path}: no such file or folder")
        return corner

    @property
    def half(self):
        return self.vddd / 2

    def folder(self, name):
        path = self.directory / name
        path.mkdir(parents=True, exist_ok=True)
        return path


def kit_cells(netlist):
    """Include line for the kit's flip-flop, unless the netlist brings it."""
    if extraction.has_subcircuit(netlist, FLIP_FLOP):
        return "* the kit's flip-flop comes with the netlist"
    path = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not path.is_file():
        raise spice.SimulationError(f"{path}: the kit's standard cells are missing")
    return f".include {path}"


def complex_columns(table, count):
    """Complex vectors of a wrdata table, three columns each."""
    return [table[:, 3 * index + 1] + 1j * table[:, 3 * index + 2] for index in range(count)]


def crossing(time, value, level):
    """First time that value rises through level, by linear interpolation."""
    above = np.nonzero(value >= level)[0]
    if len(above) == 0 or above[0] == 0:
        return None
    index = above[0]
    share = (level - value[index - 1]) / (value[index] - value[index - 1])
    return time[index - 1] + share * (time[index] - time[index - 1])


@dataclass
class Amplifier:
    cd: float
    frequency: np.ndarray
    output: np.ndarray
    inputs: np.ndarray
    comparator_output: np.ndarray
    transfer: dict
    admittance: dict
    vnoise: float
    time: np.ndarray
    out: np.ndarray
    sf: np.ndarray
    start: int = field(init=False)

    def __post_init__(self):
        self.start = int(np.searchsorted(self.time, HIT_START - 0.1e-9))

    @property
    def transimpedance(self):
        return self.output / self.inputs

    @property
    def gain(self):
        """Charge gain at the follower output's peak, V per electron."""
        return (self.sf[self.start:].max() - self.sf[self.start]) / HIT_CHARGE

    @property
    def follower_gain(self):
        return (self.sf[self.start:].max() - self.sf[self.start]) / (self.out[self.start:].max() - self.out[self.start])

    @property
    def baseline(self):
        return self.out[self.start]

    @property
    def rise(self):
        """10 to 90 % rise time of the CSA output, s."""
        step = self.out[self.start:] - self.baseline
        time = self.time[self.start:]
        early = crossing(time, step, 0.1 * step.max())
        late = crossing(time, step, 0.9 * step.max())
        if early is None or late is None:
            raise spice.SimulationError("the hit never crossed 10 and 90 % of its peak at the CSA output")
        return late - early

    def follower_shape(self):
        """Follower output per electron against time after the hit."""
        return self.time[self.start:] - HIT_START, (self.sf[self.start:] - self.sf[self.start]) / HIT_CHARGE


def amplifier(corner, cd, wiring):
    """Noise, transfers, node admittances and a 750 e hit of the amplifier chain
    with the comparator held in its compare state."""
    folder = corner.folder(f"amplifier_{cd * 1e15:g}fF")
    deck = spice.render("amplifier", header=corner.header, netlist=corner.netlist,
                        cd=f"{cd:.6g}", fadmit=f"{ADMITTANCE_FREQUENCY:.6g}", wiring=wiring)
    results = spice.run(deck, "amplifier", folder)
    held_a, held_b, vnoise = spice.expect(results, ["held_a_mv", "held_b_mv", "vnoise"], folder / "amplifier.log")
    if held_a > 5 or held_b > 5:
        raise spice.SimulationError(f"{folder}: the compare-phase operating point left a floating node "
                                    f"off its zero ({held_a:.3g} and {held_b:.3g} mV)")

    frequency, output, inputs = noise.read_spectrum(folder / "noise.txt")
    frequency_comparator, comparator_output, _ = noise.read_spectrum(folder / "noise_comparator.txt")
    transfer_table = spice.read_table(folder / "transfer.txt", 12)
    if not (np.allclose(frequency_comparator, frequency) and np.allclose(transfer_table[:, 0], frequency)):
        raise spice.SimulationError(f"{folder}: the noise and transfer frequencies differ")
    sf, node_a, node_b, out2 = complex_columns(transfer_table, 4)
    admittance = {}
    for node in ("a", "b"):
        table = spice.read_table(folder / f"admittance_{node}.txt", 3)
        admittance[node] = 1.0 / complex_columns(table, 1)[0][0]
    hit = spice.read_table(folder / "hit.txt", 4)
    return Amplifier(cd=cd, frequency=frequency, output=output ** 2, inputs=inputs ** 2,
                     comparator_output=comparator_output ** 2,
                     transfer={"a": node_a / sf, "b": node_b / sf, "out2": out2 / sf},
                     admittance=admittance, vnoise=vnoise,
                     time=hit[:, 0], out=hit[:, 1], sf=hit[:, 3])


@dataclass
class Comparator:
    dt: float
    edge: float
    offset: float
    slope: float
    vth: float


def bisection_result(value, bracket, steps, what, where):
    resolution = (bracket[1] - bracket[0]) / 2 ** steps
    if value < bracket[0] + resolution or value > bracket[1] - resolution:
        raise spice.SimulationError(f"{where}: the {what} search ended at its bracket {bracket}")
    return value


def pulse_source(amplifier_run):
    """PWL pairs of the CSA output's hit per electron, moved to the channel's hit time."""
    time = np.arange(HIT_START - 0.1e-9, HIT_START + 15e-9, 0.1e-9)
    shape = (np.interp(time, amplifier_run.time, amplifier_run.out) - amplifier_run.baseline) / HIT_CHARGE
    pairs = ["0 0"] + [f"{(moment + CHANNEL_HIT - HIT_START) * 1e9:.3f}n {{apulse*{value:.6e}}}"
                       for moment, value in zip(time, shape)]
    return "\n+ ".join(" ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6))


def comparator(corner, amplifier_run, wiring, target):
    """Follower and comparator with the kit flip-flop, driven at the follower's
    input: the vth at which a hit of the amplifier's own shape and the target
    charge just trips, and the steps that trip at that vth and at a vth of zero."""
    folder = corner.folder("comparator")
    deck = spice.render("comparator", header=corner.header, netlist=corner.netlist, kit=kit_cells(corner.netlist),
                        base=f"{amplifier_run.baseline:.6g}", pulse=pulse_source(amplifier_run),
                        wiring=wiring, half=f"{corner.half:.6g}", target=f"{target:g}",
                        step_lo=STEP_BRACKET[0], step_hi=STEP_BRACKET[1],
                        vth_lo=VTH_BRACKET[0], vth_hi=VTH_BRACKET[1], steps=COMPARATOR_STEPS)
    results = spice.run(deck, "comparator", folder)
    log = folder / "comparator.log"
    dt, edge, empty, vth, step_vth, step_zero = spice.expect(
        results, ["dt_ns", "t_edge", "empty", "vth_target", "step_vth", "step_zero"], log)
    if empty > corner.half:
        raise spice.SimulationError(f"{log}: an empty crossing reported a hit")
    bisection_result(vth, VTH_BRACKET, COMPARATOR_STEPS, "vth", log)
    bisection_result(step_vth, STEP_BRACKET, COMPARATOR_STEPS, "threshold step", log)
    bisection_result(step_zero, STEP_BRACKET, COMPARATOR_STEPS, "offset step", log)

    gain = amplifier_run.follower_gain
    return Comparator(dt=dt * 1e-9, edge=edge, offset=gain * step_zero,
                      slope=gain * (step_vth - step_zero) / vth, vth=vth)


def channel(corner, vth, centre):
    """Switching charge of the whole extracted channel at a given vth, by bisection."""
    folder = corner.folder("channel")
    bracket = (centre - CHANNEL_HALF_WIDTH, centre + CHANNEL_HALF_WIDTH)
    deck = spice.render("channel", header=corner.header, netlist=corner.netlist, vth=f"{vth:.6g}",
                        q_lo=f"{bracket[0]:.6g}", q_hi=f"{bracket[1]:.6g}", steps=CHANNEL_STEPS,
                        half=f"{corner.half:.6g}")
    results = spice.run(deck, "channel", folder)
    log = folder / "channel.log"
    switching, = spice.expect(results, ["switching"], log)
    return bisection_result(switching, bracket, CHANNEL_STEPS, "switching charge", log)
