# Channel model bench

import json
import math
import re
import resource
import sys

import numpy as np

from . import decks, extraction, noise, scurve, spice, threshold

DETECTORS = (0.0, 50e-15, 100e-15)
NOMINAL_CD = 50e-15
TARGET = 600.0
OCCUPANCY_LIMIT = 1e-6
AGREEMENT_CORNERS = ("tt",)
ENC_GRID = np.linspace(0.0, 100e-15, 21)


def say(text):
    print(f"model: {text}", flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def netlist_source(path):
    made = {"extracted": [], "schematic": []}
    for line in path.read_text().splitlines():
        match = re.match(r"^\* (\w+)(, extracted by Magic)?\s*$", line)
        if match:
            made["extracted" if match.group(2) else "schematic"].append(match.group(1))
    return "; ".join(f"{kind} {', '.join(cells)}" for kind, cells in made.items() if cells)


def capacitance(admittance, frequency):
    return admittance.imag / (2 * math.pi * frequency)


def enc_over_cd(runs, terms):
    """ENC and its terms from 0 to 100 fF. The transimpedance and the charge
    gain are interpolated between the simulated detector capacitances."""
    cds = [run.cd for run in runs]
    frequency = runs[0].frequency
    logs = [np.log(run.transimpedance) for run in runs]
    gains = [run.gain for run in runs]
    table = {"cd_ff": [], "enc_e": [], "white_e": [], "flicker_e": [], "parallel_e": []}
    for cd in ENC_GRID:
        transimpedance = np.exp(noise.lagrange(cds, logs, cd))
        gain = noise.lagrange(cds, gains, cd)
        table["cd_ff"].append(cd * 1e15)
        table["enc_e"].append(noise.enc(frequency, transimpedance * terms.density(frequency, cd), gain))
        for name, density in terms.parts(frequency, cd).items():
            table[f"{name}_e"].append(noise.enc(frequency, transimpedance * density, gain))
    return table


def channel_wiring(netlist):
    """Capacitors that the drawn channel adds to the blocks in each deck. A
    schematic channel holds the blocks themselves and adds none."""
    if extraction.instantiates(netlist, "pixel_channel", "comparator"):
        say("the channel holds the blocks themselves, so the decks get no wiring of their own")
        return [], []
    channel = extraction.subcircuit_capacitors(netlist, "pixel_channel")
    comparator_blocks = dict(decks.COMPARATOR_BLOCKS)
    if extraction.has_subcircuit(netlist, decks.FLIP_FLOP):
        comparator_blocks["xlatch"] = decks.FLIP_FLOP
    blocks = {name: (extraction.subcircuit_ports(netlist, name), extraction.subcircuit_capacitors(netlist, name))
              for name in set(decks.AMPLIFIER_BLOCKS.values()) | set(comparator_blocks.values())}
    extraction.check_floating(channel, blocks["comparator"][1])

    wiring = []
    for nets, instances, names in ((decks.AMPLIFIER_NETS, list(decks.AMPLIFIER_BLOCKS), decks.AMPLIFIER_BLOCKS),
                                   (decks.COMPARATOR_NETS, decks.COMPARATOR_INSTANCES, comparator_blocks)):
        held = {instance: (name, *blocks[name]) for instance, name in names.items()}
        wiring.append(extraction.channel_wiring(channel, held, nets, instances))
    say(f"the channel's wiring adds {len(wiring[0])} capacitors to the amplifier deck and {len(wiring[1])} to the comparator deck")
    return wiring


def decision_budget(run, dt, temperature, gain):
    """Noise at the decision in electrons. The comparator's response is the held
    comparator's transfer to stage 2, normalised at 1 MHz."""
    frequency = run.frequency
    response = run.transfer["out2"] / run.transfer["out2"][0]
    follower = noise.decision_noise(frequency, run.output, dt, response)
    unfiltered = noise.decision_noise(frequency, run.output, dt)

    # Take the comparator's own noise as what stage 2 has beyond the follower's
    # share. Near 1 MHz the two nearly cancel and the difference can dip below zero.
    carried = run.output * np.abs(run.transfer["out2"]) ** 2
    own_density = np.clip(run.comparator_output - carried, 0.0, None) / abs(run.transfer["out2"][0]) ** 2
    own = math.sqrt(noise.integrate(frequency, own_density))

    # refer kT/C of both zeros to the follower output
    sampled = []
    for node in ("a", "b"):
        node_capacitance = capacitance(run.admittance[node], decks.ADMITTANCE_FREQUENCY)
        if node_capacitance <= 0:
            raise spice.SimulationError(f"node {node} shows no capacitance at {decks.ADMITTANCE_FREQUENCY:g} Hz")
        sampled.append(noise.sampled_noise(node_capacitance, temperature) / abs(run.transfer[node][0]))
    ktc = math.hypot(*sampled)

    return {
        "cds_e": follower / gain,
        "comparator_e": own / gain,
        "ktc_e": ktc / gain,
        "sigma_decision_e": math.sqrt(follower ** 2 + own ** 2 + ktc ** 2) / gain,
        "sigma_unfiltered_e": math.hypot(unfiltered, ktc) / gain,
    }


def decision_lag(run, comparator_run, gain):
    """Time before the flip-flop edge at which the follower output held the
    share of its hit that the decision sees."""
    time, shape = run.follower_shape()
    moment = decks.crossing(time, shape, gain)
    if moment is None:
        return None
    return comparator_run.edge - decks.CHANNEL_HIT - moment


def model(corner):
    say(f"corner {corner.name}, {corner.vdd:g} V, {corner.temp:g} C")
    source = netlist_source(corner.netlist)
    say(f"parameters from ngspice decks of {source}")

    # read the channel's wiring beyond the blocks' own
    amplifier_wiring, comparator_wiring = channel_wiring(corner.netlist)
    coupling = sum(farads for first, second, farads in comparator_wiring
                   if first.startswith("xcomparator.") or second.startswith("xcomparator."))

    # run the amplifier at each detector capacitance
    runs = []
    for cd in DETECTORS:
        say(f"amplifier deck at Cd {cd * 1e15:g} fF")
        runs.append(decks.amplifier(corner, cd, extraction.wiring_lines(amplifier_wiring)))
    nominal = runs[DETECTORS.index(NOMINAL_CD)]

    # fit the noise terms
    say("fitting white, 1/f and parallel noise")
    terms = noise.fit_noise([(run.cd, run.frequency, run.inputs, run.transimpedance) for run in runs])
    enc_table = enc_over_cd(runs, terms)
    index = int(np.argmin(np.abs(ENC_GRID - NOMINAL_CD)))
    enc_direct = nominal.vnoise / nominal.gain

    # find the trip step and the hit seen at the decision
    say(f"comparator deck: vth for a {TARGET:g} e hit, the trip steps and the hit seen at the decision")
    comparator_run = decks.comparator(corner, nominal, extraction.wiring_lines(comparator_wiring), TARGET)
    trip = threshold.trip_voltage(comparator_run.vth, comparator_run.offset, comparator_run.slope)
    gain = threshold.decision_gain(trip, TARGET)
    lag = decision_lag(nominal, comparator_run, gain)

    # set the threshold and draw the S-curve
    budget = decision_budget(nominal, comparator_run.dt, corner.temp, gain)
    sigma = budget["sigma_decision_e"]
    vth_600 = threshold.vth_for(TARGET, comparator_run.offset, comparator_run.slope, gain)
    mu = threshold.threshold_e(vth_600, comparator_run.offset, comparator_run.slope, gain)
    charge, hits, trials = scurve.model_points(mu, sigma)
    q50, _ = scurve.fit_scurve(charge, hits, trials, source="model S-curve")

    figure("gain_uv_per_e", nominal.gain * 1e6)
    figure("follower_gain", nominal.follower_gain)
    figure("rise_ns", nominal.rise * 1e9)
    figure("input_capacitance_ff", terms.capacitance * 1e15)
    figure("enc_e", enc_table["enc_e"][index])
    figure("enc_direct_e", enc_direct)
    figure("enc_white_e", enc_table["white_e"][index])
    figure("enc_flicker_e", enc_table["flicker_e"][index])
    figure("enc_parallel_e", enc_table["parallel_e"][index])
    figure("dt_ns", comparator_run.dt * 1e9)
    figure("decision_gain_uv_per_e", gain * 1e6)
    figure("decision_share", gain / nominal.gain)
    if lag is None:
        say("the follower output never reaches the share that the decision sees, so no lag is given")
    else:
        figure("decision_lag_ns", lag * 1e9)
    figure("offset_mv", comparator_run.offset * 1e3)
    figure("offset_e", comparator_run.offset / gain)
    figure("slope_e_per_mv", comparator_run.slope / gain * 1e-3)
    figure("wiring_ff", sum(farads for _, _, farads in comparator_wiring) * 1e15)
    figure("coupling_af", coupling * 1e18)
    for name in ("cds_e", "comparator_e", "ktc_e", "sigma_decision_e", "sigma_unfiltered_e"):
        figure(name, budget[name])
    figure("vth_600_mv", vth_600 * 1e3)
    figure("q50_e", q50)
    figure("occupancy_600", threshold.occupancy(TARGET, sigma))

    # judge the matrix average over the spread of thresholds
    allowed = threshold.dispersion_allowed(TARGET, sigma, OCCUPANCY_LIMIT)
    if allowed is None:
        say(f"the noise at the decision alone puts the occupancy at {TARGET:g} e over {OCCUPANCY_LIMIT:g}, "
            "so no dispersion is allowed")
        allowed = 0.0
    figure("dispersion_allowed_e", allowed)
    say(f"matrix average at the dispersion of the last sign-off run, {threshold.MEASURED_DISPERSION_E:g} e rms")
    matrix = threshold.matrix_occupancy(TARGET, sigma, threshold.MEASURED_DISPERSION_E)
    figure("occupancy_matrix_600", matrix)

    report = {
        "corner": corner.name,
        "source": f"model, parameters from ngspice decks of {source}",
        "vth_mv": vth_600 * 1e3,
        "sigma_decision_e": sigma,
        "dispersion_allowed_e": allowed,
        "occupancy_matrix_600": matrix,
        "scurve": {"charge_e": charge.tolist(), "probability": (hits / trials).tolist()},
        "enc": enc_table,
    }

    # bisect the whole channel where the agreement row stands
    if corner.name in AGREEMENT_CORNERS:
        say(f"channel deck: switching charge at a vth of {vth_600 * 1e3:.3f} mV")
        switching = decks.channel(corner, vth_600, q50)
        figure("switching_e", switching)
        figure("agreement_e", threshold.agreement(q50, switching))
        report["switching_e"] = switching
    else:
        say(f"no transistor bisection at {corner.name}, so no agreement_e")

    (corner.directory / "model.json").write_text(json.dumps(report, indent=1) + "\n")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(f"ngspice took {usage.ru_utime + usage.ru_stime:.0f} s of CPU")


def main():
    try:
        model(decks.Corner.from_environment())
    except (spice.SimulationError, extraction.ExtractionError, noise.SpectrumError,
            scurve.ScurveError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
