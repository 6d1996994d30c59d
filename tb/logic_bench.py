#!/usr/bin/env python3
"""The logic bench: unit benches of the read logic, training on the byte model, and the reset test."""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
UNIT_PS = 625.0
SPREAD = [-100.0 + 200.0 * bit / 7 for bit in range(8)]
ONE_EARLY = [-100.0] + [100.0] * 7
ONE_LATE = [100.0] + [-100.0] * 7
ALTERNATE = [-100.0 if bit % 2 == 0 else 100.0 for bit in range(8)]
FLAGS = ["flag_gate", "flag_coarse", "flag_vref", "flag_fine", "flag_slip", "flag_check"]


class BenchError(RuntimeError):
    """A simulation that could not run or printed too little to judge."""


def sources():
    """RTL and bench files of the training bench, in compile order."""
    listed = ROOT / "tb" / "tb_train.f"
    if not listed.is_file():
        raise BenchError(f"{listed} does not exist")
    return [ROOT / line.strip() for line in listed.read_text().split("\n")
            if line.strip() and not line.startswith("#")]


def figures(text):
    """Every 'name = number' line, the last one of each name."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+) = (-?[0-9.]+)\s*$", text):
        found[name] = float(value)
    return found


def compile_bench(folder, name, top, files):
    for path in files:
        if not Path(path).is_file():
            raise BenchError(f"{path} does not exist")
    binary = folder / f"{name}.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(binary), *map(str, files)],
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise BenchError(f"iverilog failed on {name}: {built.stderr.strip()[:600]}")
    return binary


def skew_text(skews):
    return ",".join(f"{skew:.1f}" for skew in skews)


def training(name, params, skews=SPREAD, offset=0.0, expect="trained", **extra):
    arguments = [f"+params={params}", "+seed=1", f"+skew={skew_text(skews)}", f"+strobe_offset={offset:.1f}"]
    arguments += [f"+{key}={value}" for key, value in extra.items()]
    return {"name": name, "bench": "train", "arguments": arguments, "expect": expect}


def unit(name, bench, figure):
    return {"name": name, "bench": bench, "arguments": [], "expect": "unit", "figure": figure}


def run_case(folder, binaries, case, timeout):
    """Run one case; its text, exit code (None past the time-out) and CPU seconds."""
    log = folder / f"{case['name']}.log"
    with open(log, "w") as output:
        child = subprocess.Popen(["vvp", "-n", str(binaries[case["bench"]]), *case["arguments"]], cwd=folder,
                                 stdout=output, stderr=subprocess.STDOUT)
        # wait4 gives this child's own CPU time, which the other cases running meanwhile do not blur
        deadline = time.time() + timeout
        while True:
            pid, status, usage = os.wait4(child.pid, os.WNOHANG)
            if pid != 0:
                break
            if time.time() > deadline:
                child.kill()
                pid, status, usage = os.wait4(child.pid, 0)
                break
            time.sleep(0.2)
        child.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace")
    if time.time() > deadline:
        log.write_text(text + f"\nran past {timeout} s\n")
        return text, None, cpu
    return text, child.returncode, cpu


def training_key(case):
    """What decides a training run; the checks after training are left out."""
    after = ("+reads=", "+centre_check=", "+retrain_check=", "+stop_read=")
    return tuple(argument for argument in case["arguments"] if not argument.startswith(after))


def judge(case, text, code):
    """The failed checks of one case, as a list of reasons; BenchError if it could not be judged."""
    if code is None:
        return ["ran past the time-out"]
    found = figures(text)
    reasons = []
    if case["expect"] == "unit":
        if case["figure"] not in found:
            raise BenchError(f"{case['name']} printed no {case['figure']} (exit {code})")
        if found[case["figure"]] != 0:
            reasons.append(f"{case['figure']} = {found[case['figure']]:g}")
        return reasons

    needed = ["train_done", "train_error", "closed_channel_flag", "bench_failures", "code_moves_in_burst"] + FLAGS
    missing = [name for name in needed if name not in found]
    if missing:
        raise BenchError(f"{case['name']} printed no {', '.join(missing)} (exit {code})")
    if found["bench_failures"] != 0:
        reasons.append(f"{found['bench_failures']:g} bench checks failed")
    if found["code_moves_in_burst"] != 0:
        reasons.append("codes moved while the gate was armed")
    if case["expect"] == "closed":
        if found["closed_channel_flag"] != 1:
            reasons.append("the closed channel raised no flag")
        if found["train_done"] != 0:
            reasons.append("training completed on a closed channel")
        return reasons
    if code != 0:
        reasons.append(f"the bench exited with {code}")
    if found["train_done"] != 1 or found["train_error"] != 0:
        reasons.append("training did not complete")
    if found["closed_channel_flag"] != 0:
        reasons.append("a good channel raised the closed-channel flag")
    for flag in FLAGS:
        if found[flag] != 0:
            reasons.append(f"{flag} raised")
    if "want_m" in case:
        slip = found.get("slip_7")
        if slip is None or 8 - slip != case["want_m"]:
            reasons.append(f"m = {8 - slip if slip is not None else 'unknown'}, expected {case['want_m']}")
    return reasons


def cases(params, closed, rounds):
    """Every case, in the order they are listed in the datasheet; m cases are added once m is known."""
    listed = [
        unit("fifo", "fifo", "fifo_failures"),
        unit("prbs", "prbs", "prbs_failures"),
        unit("regs", "regs", "regs_failures"),
        unit("centre", "centre", "centre_failures"),
        training("spread_reads", params, SPREAD, reads=30, centre_check=1, retrain_check=1),
        training("one_early", params, ONE_EARLY, centre_check=1),
        training("one_late", params, ONE_LATE, centre_check=1),
        training("closed", closed, SPREAD, expect="closed"),
        training("reset_in_training", params, SPREAD, reset_at=1000),
        training("ref_clk_stop", params, SPREAD, ref_stop_at=1000, stop_read=1),
        training("divider_low", params, SPREAD, divider_start=0, reads=12),
    ]
    for step in range(rounds):
        offset = UNIT_PS * step / rounds
        listed.append(training(f"phase_{step}", params, SPREAD, offset))
        listed.append(training(f"target_{step}", params, ALTERNATE, offset, centre_check=1))
    return listed


def unit_only(args):
    """The benches that need no model, for quick checks and planted faults."""
    try:
        folder = Path(args.folder or tempfile.mkdtemp(prefix="logic_unit_")).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        rtl = [path for path in sources() if path.parent.name == "rtl"]
        listed = [unit("fifo", "fifo", "fifo_failures"), unit("prbs", "prbs", "prbs_failures"),
                  unit("regs", "regs", "regs_failures"), unit("centre", "centre", "centre_failures"),
                  unit("reset", "reset", "reset_unknown_outputs")]
        failures = 0
        for case in listed:
            binaries = {case["bench"]: compile_bench(folder, case["bench"], f"tb_{case['bench']}",
                                                     rtl + [ROOT / "tb" / f"tb_{case['bench']}.sv"])}
            text, code, cpu = run_case(folder, binaries, case, args.timeout)
            reasons = judge(case, text, code)
            print(f"{case['name']}: {'; '.join(reasons) if reasons else 'pass'} ({cpu:.1f} CPU s)")
            failures += len(reasons)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    return 1 if failures else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=str(ROOT / "tests" / "cases" / "model_tt.params"))
    parser.add_argument("--closed", default=str(ROOT / "tests" / "cases" / "model_closed.params"))
    parser.add_argument("--model", default=str(ROOT / "model" / "rx_byte_model.sv"))
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("LOGIC_JOBS", "1")))
    parser.add_argument("--rounds", type=int, default=8, help="strobe phases across one UI")
    parser.add_argument("--timeout", type=int, default=900, help="seconds a case may run")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--unit", action="store_true", help="the unit benches and the reset test alone; exit 1 on a failure")
    args = parser.parse_args(argv)
    if args.unit:
        return unit_only(args)

    started = time.time()
    # children's CPU over the whole bench: a per-case difference would also count cases that end meanwhile
    cpu_start = os.times()
    try:
        for path in (args.params, args.closed, args.model):
            if not Path(path).is_file():
                raise BenchError(f"{path} does not exist")
        folder = Path(args.folder or tempfile.mkdtemp(prefix="logic_bench_")).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        rtl = [path for path in sources() if path.parent.name == "rtl"]
        binaries = {
            "train": compile_bench(folder, "train", "tb_train", sources() + [Path(args.model)]),
            "fifo": compile_bench(folder, "fifo", "tb_fifo", rtl + [ROOT / "tb" / "tb_fifo.sv"]),
            "prbs": compile_bench(folder, "prbs", "tb_prbs", rtl + [ROOT / "tb" / "tb_prbs.sv"]),
            "regs": compile_bench(folder, "regs", "tb_regs", rtl + [ROOT / "tb" / "tb_regs.sv"]),
            "centre": compile_bench(folder, "centre", "tb_centre", rtl + [ROOT / "tb" / "tb_centre.sv"]),
            "reset": compile_bench(folder, "reset", "tb_reset", rtl + [ROOT / "tb" / "tb_reset.sv"]),
        }

        failures, closed_flag = 0, 0
        listed = cases(Path(args.params).resolve(), Path(args.closed).resolve(), args.rounds)
        base = listed[4]

        # A case whose training matches one already running is judged on that run, which carries
        # at least its checks, so no training is simulated twice.
        runs = {}
        results = []

        def submit(pool, case):
            if case["bench"] == "train":
                key = training_key(case)
                for other_name, other in list(runs.items()):
                    if training_key(other["case"]) == key:
                        if "result" in other:
                            results.append((case, judge(case, *other["result"]), None, other_name))
                        else:
                            other["sharing"].append(case)
                        return
                runs[case["name"]] = {"case": case, "sharing": [case], "future": None}
            else:
                runs[case["name"]] = {"case": case, "sharing": [case], "future": None}
            runs[case["name"]]["future"] = pool.submit(run_case, folder, binaries, case, args.timeout)

        # The longest cases start first, and of the cases that share a training the one with the most
        # checks, which then carries the run. Cases wait in our own queue rather than the pool's, so that
        # the m cases, known only once the base case ends, can still start ahead of the rest.
        def weight(case):
            arguments = " ".join(case["arguments"])
            return (case["expect"] == "closed" or "+centre_check=" in arguments, len(case["arguments"]))

        pending = sorted(listed, key=weight, reverse=True)
        jobs = max(1, args.jobs)

        with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
            def fill():
                while pending and sum(not run["future"].done() for run in runs.values()) < jobs:
                    submit(pool, pending.pop(0))

            fill()
            done_runs = set()
            while len(done_runs) < len(runs):
                waiting = {run["future"]: name for name, run in runs.items() if name not in done_runs}
                finished, _ = concurrent.futures.wait(waiting, return_when=concurrent.futures.FIRST_COMPLETED)
                for future in finished:
                    name = waiting[future]
                    done_runs.add(name)
                    text, code, cpu = future.result()
                    runs[name]["result"] = (text, code)
                    for case in runs[name]["sharing"]:
                        results.append((case, judge(case, text, code), cpu if case is runs[name]["case"] else None, name))
                        if case["expect"] == "closed":
                            closed_flag = int(figures(text).get("closed_channel_flag", 0))
                    # m of 1, 2 and 3 from the strobe offset, once the base case shows where m sits
                    if name == base["name"]:
                        base_slip = figures(text).get("slip_7")
                        if base_slip is None:
                            raise BenchError("the base case printed no slip_7")
                        for want in (1, 2, 3):
                            case = training(f"m_{want}", Path(args.params).resolve(), SPREAD,
                                            (want - (8 - base_slip)) * UNIT_PS)
                            case["want_m"] = want
                            if training_key(case) == training_key(base):
                                results.append((case, judge(case, text, code), None, name))
                            else:
                                pending.insert(0, case)
                fill()

        reset = unit("reset", "reset", "reset_unknown_outputs")
        text, code, cpu = run_case(folder, binaries, reset, args.timeout)
        results.append((reset, judge(reset, text, code), cpu, "reset"))
        found = figures(text)
        if "reset_unknown_outputs" not in found:
            raise BenchError(f"the reset test printed no reset_unknown_outputs (exit {code})")
        unknowns = int(found["reset_unknown_outputs"])
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for case, reasons, cpu, run in sorted(results, key=lambda item: item[0]["name"]):
        cost = f"{cpu:.1f} CPU s" if cpu is not None else f"judged on the run of {run}"
        print(f"{case['name']}: {'; '.join(reasons) if reasons else 'pass'} ({cost})")
        failures += len(reasons)
    print(f"failures = {failures}")
    print(f"closed_channel_flag = {closed_flag}")
    print(f"reset_unknown_outputs = {unknowns}")
    cpu_end = os.times()
    cpu = cpu_end.children_user - cpu_start.children_user + cpu_end.children_system - cpu_start.children_system
    print(f"cpu_seconds = {cpu:.1f}")
    print(f"wall_seconds = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
