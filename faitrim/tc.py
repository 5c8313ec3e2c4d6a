"""tc bench: the three-temperature trim search, then VREF from -40 to 125 C at the chosen codes.

Both read DC operating points swept in temperature, and fall back to power-up transients for a
point that the sweep does not find regulating."""

import os
import re
import sys

import numpy as np

from . import blocks, decks, design, model, trim
from .measure import MeasureError, box_tc_ppm, largest, read_table
from .ngspice import Bench, SimulationError


SETTLED = (18e-6, 20e-6)
# A stall in the npn model moves with the ramp, so a stalled point is tried with two others, and
# then with a 20 ns step limit: at slow_cold a point stalled in the bias's start-up kick, about
# 0.5 us after each of the three ramps ended, and ran through with the shorter step.
RAMPS = (("1u", "100n"), ("3u", "100n"), ("2u", "100n"), ("1u", "20n"))
# A ramp that stalls in the HBT model ends its transient early with this message.
STALL = r"timestep too small|simulation\(s\) aborted|transient op failed|operating point could not"
# The amplifier's inputs V(CP) - V(CN) in a point of a DC sweep: the loop regulates when they are
# within its offset (about 0.1 mV at tt, the pair's sigma 1.4 mV), so a point beyond this is taken
# for another solution of the circuit and run as a power-up transient.
REGULATED = 10e-3


def settled_points(bench, name, points, extra_nodes=None):
    """VREF and the npn nodes, settled after a supply ramp, for each (label, codes, temperature).

    A point may carry a fourth item, control lines that run after its codes are set. Nodes of
    extra_nodes are averaged over the same window and returned under their keys.

    Each point is a short power-up transient, which the circuit starts cleanly from where a DC
    operating point may find another solution. A point whose ramp stalls is run again with a
    slower ramp, then with a third, and then with a shorter step limit.
    """
    vddd = float(os.environ["SIGNOFF_VDDD"])
    nodes = {"vref": "vref"}
    for device, (collector, emitter) in decks.VCE_PROBES.items():
        nodes[f"{device}c"] = collector
        nodes[f"{device}e"] = emitter
    nodes |= extra_nodes or {}
    start, stop = SETTLED
    results, todo, retried = {}, [tuple(point) + ((),) * (4 - len(point)) for point in points], 0
    for attempt, (ramp, step) in enumerate(RAMPS):
        control = ["save " + " ".join(f"v({node})" for node in nodes.values())]
        for label, codes, temp, extra in todo:
            control += [f"alterparam ramp_time={ramp}", "reset", f"option temp={temp}",
                        decks.alter_codes(codes, vddd), *extra, f"tran 20n {stop} 0 {step}"]
            control += [f"meas tran {label}_{key} avg v({node}) from={start} to={stop}" for key, node in nodes.items()]
            control.append("destroy all")
        # Batch ngspice exits 1 when the deck's last transient stalls, so the control block quits
        # with 0 and each point is judged by its own measure window below.
        control.append("quit 0")
        body = "\n".join([decks.analog_dc(todo[0][1]), ".control", *control, ".endc"])
        text, values = bench.run(f"{name}_{attempt}", body, minutes=30, tolerate=(STALL, r"measure"))
        failed = []
        for point in todo:
            label = point[0]
            window = re.search(rf"(?m)^{label}_vref\s*=\s*\S+\s+from=\s*(\S+)\s+to=\s*(\S+)", text)
            if not window or float(window[2]) < stop * 0.999:
                failed.append(point)
                continue
            result = {"vref": values[f"{label}_vref"]}
            for device in decks.VCE_PROBES:
                result[f"vce_{device}"] = values[f"{label}_{device}c"] - values[f"{label}_{device}e"]
            result |= {key: values[f"{label}_{key}"] for key in extra_nodes or {}}
            results[label] = result
        todo = failed
        retried += len(failed) if attempt + 1 < len(RAMPS) else 0
        if not todo:
            break
    if todo:
        raise SimulationError(f"{name}: the ramp stalled at every try for {', '.join(point[0] for point in todo)}")
    return results, retried


def swept_points(bench, name, sweeps):
    """VREF and the npn nodes from DC sweeps of temperature, for each (label, codes, temperatures)
    with temperatures in equal steps; the point at index i of a sweep is under label_i.

    ngspice finds the operating point at the first temperature by gmin stepping and each next one
    from the one before, about 1.5 s a point where a power-up transient takes 30 s. At tt the 13
    trim points of both ways agree to 6 to 13 uV, the transients reading higher in their 18 to
    20 us window. A sweep that fails, or a point whose amplifier is not regulating, is left out of
    the results for the caller to run as a transient.
    """
    nodes = {"vref": "vref", "cp": "xdut.cp", "cn": "xdut.cn"}
    for device, (collector, emitter) in decks.VCE_PROBES.items():
        nodes[f"{device}c"] = collector
        nodes[f"{device}e"] = emitter
    vddd = float(os.environ["SIGNOFF_VDDD"])
    results = {}
    for number, (label, codes, temps) in enumerate(sweeps):
        temps = np.asarray(temps, dtype=float)
        step = float(temps[1] - temps[0]) if len(temps) > 1 else 1.0
        if len(temps) > 1 and not np.allclose(np.diff(temps), step):
            raise ValueError(f"{label}: the temperatures {temps} are not in equal steps")
        table = f"{name}_{number}.txt"
        (bench.folder / table).unlink(missing_ok=True)
        control = [".control", "save " + " ".join(f"v({node})" for node in nodes.values()),
                   decks.alter_codes(codes, vddd), f"dc temp {temps[0]} {temps[-1]} {step}",
                   f"wrdata {table} " + " ".join(f"v({node})" for node in nodes.values()), ".endc"]
        try:
            bench.run(f"{name}_{number}", "\n".join([decks.analog_dc(codes), *control]))
            swept, columns = read_table(bench.folder / table, len(nodes))
        except (SimulationError, MeasureError) as error:
            print(f"{label}: the DC sweep gave no table ({error}); its points run as transients", file=sys.stderr)
            continue
        if len(swept) != len(temps) or not np.allclose(swept, temps):
            print(f"{label}: the DC sweep gave temperatures {swept}; its points run as transients", file=sys.stderr)
            continue
        reading = dict(zip(nodes, columns))
        for index in range(len(temps)):
            if not abs(reading["cp"][index] - reading["cn"][index]) <= REGULATED:
                continue
            result = {"vref": float(reading["vref"][index])}
            for device in decks.VCE_PROBES:
                result[f"vce_{device}"] = float(reading[f"{device}c"][index] - reading[f"{device}e"][index])
            results[f"{label}_{index}"] = result
    return results


def dc_then_transient(bench, name, sweeps):
    """The points of swept_points, with any that it left out run as power-up transients."""
    results = swept_points(bench, name, sweeps)
    missing = [(f"{label}_{index}", codes, temp) for label, codes, temps in sweeps
               for index, temp in enumerate(temps) if f"{label}_{index}" not in results]
    retried = 0
    if missing:
        found, retried = settled_points(bench, f"{name}_transient", missing)
        results |= found
    print(f"{name}_transient_points = {len(missing)}")
    print(f"{name}_retried_points = {retried}")
    return results


def trim_readings(bench):
    """VREF at the three trim temperatures for the start codes and one step of each code, and
    the untrimmed VREF at 27 C."""
    # the trim temperatures are not in equal steps, so each point is a sweep of its own
    sweeps = [(f"r{index}_{point}", codes, [temp]) for index, codes in enumerate(trim.code_sets())
              for point, temp in enumerate(design.T_TRIM)]
    sweeps.append(("untrimmed", design.START, [design.T_NOMINAL]))
    results = dc_then_transient(bench, "trim", sweeps)
    print(f"vref_untrimmed_v = {results['untrimmed_0']['vref']:.6f}")
    readings = [[results[f"r{index}_{point}_0"]["vref"] for point in range(3)] for index in range(4)]
    return np.array(design.T_TRIM), np.array(readings)


def search(bench, parameters=None):
    """Trimmed codes, the spread that the fit predicts for them, and the fit.

    The fit's terms come from the block model, from parameters when the caller has simulated
    the blocks already.
    """
    if parameters is None:
        parameters = blocks.core_parameters(bench)
    temps, readings = trim_readings(bench)
    fitted = trim.fit(temps, readings, shapes=model.TrimShapes(parameters))
    codes, spread = trim.choose(fitted)
    return codes, spread, fitted


def sweep(bench, codes):
    """VREF and every npn's Vce from -40 to 125 C in 5 K steps."""
    low, high = design.T_RANGE
    temps = np.arange(low, high + 0.1, 5.0)
    results = dc_then_transient(bench, "sweep", [("t", codes, temps)])
    labels = [f"t_{index}" for index in range(len(temps))]
    vref = np.array([results[label]["vref"] for label in labels])
    vce = {device: max(results[label][f"vce_{device}"] for label in labels) for device in decks.VCE_PROBES}
    return temps, vref, vce


def main():
    bench = Bench()
    codes, spread, _ = search(bench)
    temps, vref, vce = sweep(bench, codes)
    worst, vce_max = largest(vce)
    print(f"k0 = {codes[0]}\nk1 = {codes[1]}\nk2 = {codes[2]}")
    print(f"predicted_spread_mv = {spread * 1e3:.4f}")
    print(f"codes_at_range_end = {len(trim.at_range_end(codes))}")
    print(f"spread_mv = {np.ptp(vref) * 1e3:.4f}")
    print(f"vref_27c_v = {np.interp(27.0, temps, vref):.6f}")
    print(f"tc_ppm = {box_tc_ppm(temps, vref):.4f}")
    print(f"vce_max_v = {vce_max:.4f}")
    np.savetxt(bench.folder / "vref_trimmed.txt", np.column_stack([temps, vref]), header="temp_c vref_v")
    return 0


if __name__ == "__main__":
    sys.exit(main())
