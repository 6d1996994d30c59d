"""The transistor lane at one corner with the trained codes, and the model run on the same pattern."""

import numpy as np

from model import characterise, measure, ngspice, training
from model.measure import MeasureError
from model.ngspice import ROOT, RunError
from model.stimulus import (EDGE, LOGIC_EDGE, SEED_NEAR1, SEED_NEAR2, SKEW, UNIT, Pattern, code_sources,
                            driver_sources, levels_to_points, pwl)

SAVED = ["v(xlane.xfront.outp)", "v(xlane.xfront.outn)", "v(xlane.clk)", "v(xlane.clkb)",
         "v(wclk)"] + [f"v(q{index})" for index in range(8)] + ["i(vdd_rx)"]
MODEL_BIT = 6


def stimulus(corner, pattern, codes, driver_code):
    vdd = corner.vdd
    true, complement = pattern.strobe()
    arm, clear = pattern.control()
    return "\n".join([
        pwl("dq", "dq_src", levels_to_points(pattern.data(), 0, EDGE), vdd),
        pwl("dqs_t", "dqs_t_src", levels_to_points(true, 0, EDGE), vdd),
        pwl("dqs_c", "dqs_c_src", levels_to_points(complement, 0, EDGE), vdd),
        # Neighbours swing as DQ does: VDDQ behind the 40 ohm of the testbench into 40 ohm at the pad.
        pwl("near1", "near1_src", levels_to_points(pattern.neighbour(SEED_NEAR1), 0, EDGE), corner.vddq),
        pwl("near2", "near2_src", levels_to_points(pattern.neighbour(SEED_NEAR2), 0, EDGE), corner.vddq),
        pwl("arm", "arm_src", levels_to_points(arm, 0, LOGIC_EDGE), vdd),
        pwl("clr", "clr_src", levels_to_points(clear, 0, LOGIC_EDGE), vdd),
        f"Vbias_en bias_en 0 {vdd}", *code_sources(codes, vdd), *driver_sources(driver_code, vdd)])


def deck(corner, pattern, codes, found, table):
    parts = [ROOT / "analog" / "rx_dq_front.spice", ROOT / "analog" / "rx_lane.spice", *corner.farend]
    options, tran = characterise.transient("lane", pattern.end)
    return "\n".join([corner.cells(), *[f".include {path}" for path in parts], characterise.lane_bench(found.bias),
                      stimulus(corner, pattern, codes, found.driver_code),
                      characterise.lane_bias_start(found.bias, "xlane"),
                      options, ".control", f"save {' '.join(SAVED)}", tran, ngspice.wrdata(table, SAVED), ".endc"])


# Model on the lane's pattern

# signal numbers of the model's lane bench: 0 to 7 are the DQ bits
STROBE, DRIVE, ARM, CLEAR = 8, 9, 10, 11


def model_events(pattern, start):
    """Events for the model's lane bench: the lane's DQ on bit 6, its neighbours on bits 5 and 7."""
    events = [(time, MODEL_BIT, level) for time, level in pattern.data()]
    for bit, seed in ((MODEL_BIT - 1, SEED_NEAR1), (MODEL_BIT + 1, SEED_NEAR2)):
        events += [(time, bit, level) for time, level in pattern.neighbour(seed)]
    true, _ = pattern.strobe()
    arm, clear = pattern.control()
    events += [(time, STROBE, level) for time, level in true]
    for burst_start, bits in pattern.bursts:
        events += [(burst_start - 5 * UNIT, DRIVE, 1), (burst_start + (len(bits) + 3) * UNIT, DRIVE, 0)]
    events += [(time, ARM, level) for time, level in arm] + [(time, CLEAR, level) for time, level in clear]
    events.sort(key=lambda event: event[0])
    return "\n".join(f"{1e9 * (start + time):.6f} {signal} {level}" for time, signal, level in events) + "\n"


def run_model(corner, params_path, pattern, codes, settle_ns, instants):
    """The model on the lane's pattern and codes: CTLE output of its bit at the given instants, its clock edges
    and its groups."""
    start = 10e-9 * np.ceil((settle_ns + 100) / 10)
    (corner.folder / "model_events.txt").write_text(model_events(pattern, start))
    (corner.folder / "model_instants.txt").write_text("".join(f"{1e9 * (start + when):.6f}\n" for when in instants))
    arguments = [f"+params={params_path}", "+events=model_events.txt", "+instants=model_instants.txt",
                 f"+stop={1e9 * (start + pattern.end):.3f}", f"+vref={codes['vref_code']}",
                 f"+dqs={codes['dqs_code']}", f"+deskew={codes['deskew_code']}", f"+bit={MODEL_BIT}"]
    code, _ = training.icarus(corner, "model_lane", [ROOT / "model" / "tb_lane_model.sv", training.MODEL],
                              arguments, "tb_lane_model")
    if code != 0:
        raise RunError(f"the model's lane bench failed; see {corner.folder / 'model_lane.log'}")
    samples = np.loadtxt(corner.folder / "model_samples.txt", ndmin=2)
    edges = np.loadtxt(corner.folder / "model_edges.txt", ndmin=2)
    groups = np.loadtxt(corner.folder / "model_groups.txt", ndmin=2)
    if samples.shape[1] != 2 or edges.shape[1] != 2 or groups.shape[1] != 9:
        raise RunError("the model's lane bench wrote garbled tables")
    shift = 1e9 * start
    if samples.shape[0] != len(instants) or np.max(np.abs((samples[:, 0] - shift) * 1e-9 - instants)) > 1e-14:
        raise RunError("the model's lane bench did not sample at the instants given")
    times = (edges[:, 0] - shift) * 1e-9
    return {"time": np.asarray(instants), "signal": samples[:, 1], "edges": times[edges[:, 1] == 1],
            "falls": times[edges[:, 1] == 0], "group_times": (groups[:, 0] - shift) * 1e-9,
            "groups": groups[:, 1:].astype(int).tolist()}


def strobe_pairing(pattern, clock, writes, longest):
    """Strobe pulses of each burst paired by count from the burst's end, and the write edges they make.

    clock is (rises, falls) of the slicer clock and writes the write clock rises. Returns the pulses lost
    and extra, the write edges missing, extra or made by the wrong sent edge, and the delay from each
    steady pulse sent to its clock rise in the last burst.
    """
    lost = extra = faults = 0
    delays = np.array([])
    for index in range(len(pattern.bursts)):
        sent = (np.array(pattern.strobe_launches(index)), np.array(pattern.strobe_launches(index, rising=False)))
        window = (sent[0][0], sent[0][-1] + longest)
        inside = (clock[0] > window[0]) & (clock[0] < window[1])
        falls = np.array([clock[1][clock[1] > rise][0] if np.any(clock[1] > rise) else np.nan
                          for rise in clock[0][inside]])
        pairs = measure.pair_strobe(sent, sent, (clock[0][inside], falls), UNIT)
        lost, extra = lost + pairs["lost"], extra + pairs["extra"]
        burst_writes = writes[(writes > window[0]) & (writes < window[1] + UNIT)]
        faults += measure.write_faults(burst_writes, pairs["clock"], pairs["sent_index"], UNIT,
                                       len(range(2, sent[0].size, 4)))[0]
        delays = pairs["rise"][1:]
    if not delays.size:
        raise MeasureError("no strobe pulse of the last burst reached the slicer clock")
    return {"lost": lost, "extra": extra, "faults": faults, "path": float(np.median(delays))}


# The lane

def lane(corner, found, trained, name="lane", pattern=None):
    codes = measure.lane_codes(trained)
    pattern = pattern or Pattern()
    ngspice.ngspice(corner, name, deck(corner, pattern, codes, found, f"{name}.txt"))
    table = ngspice.read_table(corner.folder / f"{name}.txt")
    time, half = table["time"], corner.vdd / 2

    # bit centres of the eye at the CTLE output, over both bursts
    signal = table["v(xlane.xfront.outp)"] - table["v(xlane.xfront.outn)"]
    start, burst_bits = pattern.bursts[-1]
    delay = measure.data_delay(time, signal, measure.transition_launches(start, burst_bits, UNIT, SKEW), 4e-9)
    centers, eye_bits = [], []
    for burst_start, burst_bits in pattern.bursts:
        centers.append(burst_start + SKEW + delay + (np.arange(1, len(burst_bits)) + 0.5) * UNIT)
        eye_bits.append(burst_bits[1:])
    centers, eye_bits = np.concatenate(centers), np.concatenate(eye_bits)
    instants = np.unique((centers[:, None] + measure.eye_offsets(UNIT)[None, :]).ravel())
    model = run_model(corner, corner.folder / "params.txt", pattern, codes, found.parameters["bias_settle_ns"],
                      instants)

    # every bit sent, at the FIFO of the lane and of the model
    errors = bits = missing = unsteady = model_errors = 0
    written, leading = [], []
    clock = measure.crossings(time, table["v(xlane.clk)"], half, True)
    for start, sent in pattern.bursts:
        window = (start - 6 * UNIT, start + (len(sent) + 8) * UNIT + 3e-9)
        edges, groups, shaky = measure.sample_groups(time, table["v(wclk)"], [table[f"v(q{index})"] for index in range(8)],
                                                     half, window)
        wrong, compared, lost = measure.compare_read(sent, groups, codes["slip"])
        errors, bits, missing, unsteady = errors + wrong, bits + compared, missing + lost, unsteady + shaky
        written.append(len(groups))
        leading.append(int(np.sum((clock > window[0]) & (clock < edges[0]))) if edges.size else 0)
        inside = [group for when, group in zip(model["group_times"], model["groups"]) if window[0] < when < window[1]]
        model_errors += measure.compare_read(sent, inside, codes["slip"])[0]

    # eye at the best phase, transistors and model
    opening = measure.eye(time, signal, centers, eye_bits, UNIT)
    model_opening = measure.eye(model["time"], model["signal"], centers, eye_bits, UNIT)

    # where the slicer clocks fall in the lane's eye, and where the model put them
    start, burst_bits = pattern.bursts[-1]
    best = start + SKEW + delay + 0.5 * UNIT + opening["phase"] * UNIT

    def inside(edges):
        return edges[(edges > start) & (edges < start + len(burst_bits) * UNIT)]

    lane_rises = inside(clock)
    lane_falls = inside(measure.crossings(time, table["v(xlane.clkb)"], half, True))
    model_rises = inside(model["edges"])
    parameters = found.parameters
    longest = 1e-12 * (parameters["strobe_rise_ps"] + parameters["dqs_rise_ps"][-1] + parameters["deskew_rise_ps"][-1]) + 2 * UNIT
    lane_pairs = strobe_pairing(pattern, measure.pulses(time, table["v(xlane.clk)"], half, 0.3 * corner.vdd),
                                measure.transitions(time, table["v(wclk)"], half, 0.3 * corner.vdd)[0], longest)
    model_pairs = strobe_pairing(pattern, (model["edges"], model["falls"]), np.array(model["group_times"]), longest)

    burst_time = len(burst_bits) * UNIT
    energy = measure.energy_per_bit(time, -table["i(vdd_rx)"], corner.vdd, start, start + burst_time, len(burst_bits))
    simulated = sum(len(bits_sent) for _, bits_sent in pattern.bursts)
    np.savez_compressed(corner.folder / "eye.npz", time=time, signal=signal, centers=centers, bits=eye_bits,
                        heights=opening["heights"], height=opening["height"], phase=opening["phase"], unit=UNIT,
                        corner=corner.name, model_time=model["time"], model_signal=model["signal"],
                        model_height=model_opening["height"])
    return {
        "errors": errors, "bits": bits, "bits_missing": missing, "groups_isolated": written[0],
        "groups_seamless": written[-1], "q_unsteady": unsteady,
        "clock_edges_before_write": max(leading, key=lambda count: abs(count - 3)),
        "eye_height_mv": opening["height"] * 1e3, "eye_width_ui": opening["width"],
        "model_eye_height_mv": model_opening["height"] * 1e3,
        "eye_model_error_pct": measure.error_pct(model_opening["height"], opening["height"]),
        "energy_pj": energy * 1e12,
        "clk_offset_ui": measure.placement(lane_rises, best, UNIT),
        "clkb_offset_ui": measure.placement(lane_falls, best + UNIT, UNIT),
        "model_clk_offset_ui": measure.placement(model_rises, best, UNIT),
        "lane_strobe_path_ps": lane_pairs["path"] * 1e12, "model_strobe_path_ps": model_pairs["path"] * 1e12,
        "pulses_lost": lane_pairs["lost"], "pulses_extra": lane_pairs["extra"], "write_faults": lane_pairs["faults"],
        "model_pulses_lost": model_pairs["lost"], "model_write_faults": model_pairs["faults"],
        "model_errors": model_errors, "vref_code": codes["vref_code"], "dqs_code": codes["dqs_code"],
        "deskew_code": codes["deskew_code"], "slip": codes["slip"], "data_delay_ps": delay * 1e12,
        "code_pu": found.driver_code[0], "code_pd": found.driver_code[1], "bits_simulated": simulated,
        "cpu_s_per_bit": corner.cpu_seconds[name] / simulated,
    }
