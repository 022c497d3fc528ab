"""Each block's shortest bench, run once at every corner crossing, and the design note doc/crossings.md.

Usage: python3 sim/crossings/run.py [--workers N] [--note-only]

Every run is one `signoff sim` on one thread (-j 1) in its own folder build/crossings/BENCH_CROSSING;
at most three run side by side. --note-only writes the note again from the run folders that exist.
"""
import argparse
import datetime
import json
import math
import os
import re
import shlex
import signal
import statistics
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/dubhe.toml"
OUT = "build/crossings"
NOTE = "doc/crossings.md"
STATE = "crossings.json"
MOST_WORKERS = 3
# signoff's own time-out is 30 minutes a run times patience 3; this one only catches a hang around it
RUN_HOURS = 3
# what a run reads, to tell whether any of it changed while the runs went on
INPUTS = ["benches/*", "spice/*", "rtl/dubhe_sequencer.spice", "signoff/dubhe.toml", "signoff/dubhe.limits.toml",
          "build/*.spice", "build/layout/*.gds"]

# process, supply (V), temperature (C)
CROSSINGS = [
    ("ss", 1.08, 70), ("ss", 1.32, 0),
    ("sf", 1.08, 70), ("sf", 1.32, 0),
    ("ff", 1.08, 70), ("ff", 1.32, 0),
    ("fs", 1.32, 70), ("fs", 1.08, 0),
    ("tt", 1.08, 70), ("tt", 1.32, 0),
]
LOAD_SCALE = {"ff": 1.3, "ss": 0.7}

# longest first, so that the pool ends together; samples where the bench has mismatch rows
BENCHES = [
    ("wake", None), ("access", None), ("startup", None), ("retention", None),
    ("hold_sleep", 2), ("read_margin", 2), ("sense_offset", 5),
]
# the generated whole-macro benches, the only decks with the parameter load_scale
LOADED = {"access", "wake", "retention", "startup"}
# the note's order, with the blocks that each bench covers
BLOCKS = {
    "access": "decoder, timing, column",
    "sense_offset": "sense amplifier",
    "read_margin": "bitcell",
    "hold_sleep": "bitcell and power switch, settled",
    "retention": "power switch and sequencer",
    "wake": "power switch and sequencer",
    "startup": "sequencer and power switches from a supply ramp",
}

# as signoff reads a log: meas and print lines, and measures that failed
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)")
FAILED_MEASURE = re.compile(r"\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)
ROW_LINE = re.compile(r"^row (\S+), ([^:]+): (.*)$")


def crossing_name(process, vdd, temp):
    return f"{process}_{vdd:.2f}".replace(".", "v") + f"_{temp}c"


def command_of(bench, samples, process, vdd, temp):
    folder = f"{OUT}/{bench}_{crossing_name(process, vdd, temp)}"
    words = ["signoff", "sim", CONFIG, bench, "--corner", process, "--at", f"vdd={vdd}", "--at", f"temp={temp}"]
    if bench in LOADED:
        words += ["--at", f"load_scale={LOAD_SCALE.get(process, 1)}"]
    if samples:
        words += ["--samples", str(samples)]
    return words + ["--out", folder, "-j", "1"], folder


def descendants(pid):
    """Every process below pid; ngspice runs in a process group of its own, so killing signoff's group misses it."""
    children = {}
    for entry in Path("/proc").iterdir():
        if entry.name.isdigit():
            try:
                parent = int((entry / "stat").read_text().rsplit(")", 1)[1].split()[1])
            except (OSError, IndexError, ValueError):
                continue
            children.setdefault(parent, []).append(int(entry.name))
    found, queue = [], [pid]
    while queue:
        for child in children.get(queue.pop(), []):
            found.append(child)
            queue.append(child)
    return found


def stop(process):
    for pid in [*descendants(process.pid), process.pid]:
        try:
            os.kill(pid, signal.SIGKILL)
        except ProcessLookupError:
            pass


def run_one(job):
    bench, samples, process, vdd, temp = job
    words, folder = command_of(bench, samples, process, vdd, temp)
    started = time.time()
    print(f"start {shlex.join(words)}", flush=True)
    child = subprocess.Popen(words, cwd=ROOT, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                             text=True, env=os.environ | {"OMP_NUM_THREADS": "1"})
    timed_out = False
    try:
        output, _ = child.communicate(timeout=RUN_HOURS * 3600)
    except subprocess.TimeoutExpired:
        timed_out = True
        stop(child)
        output, _ = child.communicate()
    record = {"bench": bench, "samples": samples, "process": process, "vdd": vdd, "temp": temp,
              "load_scale": LOAD_SCALE.get(process, 1) if bench in LOADED else None,
              "command": shlex.join(words), "folder": folder, "exit": child.returncode, "timed_out": timed_out,
              "seconds": round(time.time() - started), "output": output}
    # signoff empties the folder as it starts, so its printout is written there afterwards
    place = ROOT / folder
    place.mkdir(parents=True, exist_ok=True)
    (place / "signoff_sim.log").write_text(output)
    (place / STATE).write_text(json.dumps(record, indent=1))
    print(f"done  {folder}: exit {child.returncode}{' (timed out)' * timed_out}, {record['seconds']} s", flush=True)
    return record


def every_value(text):
    """{name: [values]} of the 'name = number' lines; nan where a measure failed."""
    found = {name: [math.nan] for name in failed_measures(text)}
    for match in filter(None, map(VALUE.match, text.split("\n"))):
        real = re.fullmatch(rf"({NUMBER})(,-?0\.0*e\+00)?", match[2])
        if match[3].strip() != "bytes.":
            found.setdefault(match[1].lower(), []).append(float(real[1]) if real else math.nan)
    return found


def failed_measures(text):
    names = [(match[1] or match[2]).lower() for match in map(FAILED_MEASURE.match, text.split("\n")) if match]
    return list(dict.fromkeys(names + re.findall(r"(?m)^(\w+) *= +failed *$", text)))


def read_logs(record):
    """The runs of one signoff sim: each run.log with its sample (None for the nominal run)."""
    runs = []
    for log in sorted((ROOT / record["folder"] / "spec" / record["bench"]).glob("*/run.log")):
        text = log.read_text(errors="replace")
        sample = re.search(r"_sample_(\d+)$", log.parent.name)
        runs.append({
            "point": log.parent.name, "log": str(log.relative_to(ROOT)), "sample": int(sample[1]) if sample else None,
            "values": every_value(text), "failed": failed_measures(text),
            "warnings": sorted(set(re.findall(r"(?m)^Warning.*$", text)))[:10],
            "fallback": "Transient op finished" in text,
            "extracted": extracted(log.with_name("cells.spice")),
        })
    return runs


def extracted(path):
    try:
        return re.findall(r"(?m)^\* (\S+), extracted by Magic", path.read_text(errors="replace"))
    except OSError:
        return []


def read_printout(record):
    """signoff's lines: one summary a group of runs, one a row, and which netlists it used."""
    rows, groups, netlists, errors = {}, [], "", []
    for line in record["output"].split("\n"):
        if match := ROW_LINE.match(line):
            rows[match[1]] = (match[2], match[3])
        elif line.startswith(record["bench"] + " ") and ": " in line:
            groups.append(line)
        elif line.startswith("Not a sign-off."):
            netlists = line.split(";")[0].removeprefix("Not a sign-off.").strip()
        elif "ERROR" in line or line.startswith("Traceback"):
            errors.append(line.strip())
    return rows, groups, netlists, errors


def spec_rows():
    """Every [[spec]] row of the configuration and the files it includes."""
    config = tomllib.loads((ROOT / CONFIG).read_text())
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        config.setdefault("spec", []).extend(tomllib.loads((ROOT / name).read_text()).get("spec", []))
    return config["spec"]


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = ([f"at least {row['min']:g}{unit}"] if "min" in row else []) + ([f"at most {row['max']:g}{unit}"] if "max" in row else [])
    return " and ".join(parts) or "none (reported)"


def margin(row, value):
    return min(([value - row["min"]] if "min" in row else []) + ([row["max"] - value] if "max" in row else []) or [math.inf])


def sample_word(count):
    return "1 sample" if count == 1 else f"{count} samples"


def judge(row, record, runs, group_faults):
    """(figure label, value text, result, reason) of one row in one signoff sim."""
    quantity = row["figure"].split(".", 1)[1].lower()
    label = quantity
    if record["timed_out"]:
        return label, "none", "failed", f"timed out after {RUN_HOURS} hours"
    sampled = bool(row.get("samples"))
    chosen = [run for run in runs if (run["sample"] is not None) == sampled] or runs
    if not chosen:
        reason = "; ".join(group_faults) or "; ".join(read_printout(record)[3]) or f"no run log (exit {record['exit']})"
        return label, "none", "failed", reason
    numbers, problems = [], []
    for run in chosen:
        found = run["values"].get(quantity)
        if not found:
            problems.append(f"{run['point']}: not printed")
        elif not all(math.isfinite(number) for number in found):
            problems.append(f"{run['point']}: its measure failed")
        else:
            numbers.append(found)
    if group_faults:
        return label, "none", "failed", "; ".join(group_faults)
    if problems or not numbers:
        return label, "none", "failed", "; ".join(problems)
    statistic = row.get("statistic", "worst")
    if sampled and statistic == "sigma":
        if len(numbers) < 2:
            return label, "none", "failed", "fewer than two samples gave a value"
        value = statistics.stdev(first[0] for first in numbers)
        label = f"{quantity}, sigma of {sample_word(len(numbers))} ({len(numbers)}-sample estimate)"
    else:
        every = [number for found in numbers for number in found]
        value = min(every, key=lambda number: margin(row, number)) if ("min" in row or "max" in row) else max(every)
        if sampled:
            label = f"{quantity}, worst of {sample_word(len(numbers))}"
        elif len(every) > 1:
            label = f"{quantity}, worst of {len(every)} printed"
    if group_faults:
        return label, "none", "failed", "; ".join(group_faults)
    shown = f"{value:.4g}" + (f" {row['unit']}" if row.get("unit") else "")
    if "min" not in row and "max" not in row:
        return label, shown, "reported", ""
    word = "met" if margin(row, value) >= 0 else "missed"
    return label, shown, word + " (stretch)" * bool(row.get("stretch")), ""


def assess(record, rows):
    runs = read_logs(record)
    printed_rows, groups, netlists, errors = read_printout(record)
    # a group line that names no figure but a fault: 'N of M runs failed', an ngspice error, or no figure
    group_faults = [line.split(": ", 1)[1] for line in groups
                    if not re.match(r"\w+=", line.split(": ", 1)[1]) or "runs failed" in line]
    lines = []
    for row in rows:
        if row["figure"].split(".", 1)[0] != record["bench"]:
            continue
        label, value, result, reason = judge(row, record, runs, group_faults)
        said = printed_rows.get(row["name"])
        lines.append({"row": row["name"], "figure": label, "value": value, "limit": limit_text(row), "result": result,
                      "reason": reason, "signoff": said[0] if said else "no row line"})
    if not lines or not runs and not record["timed_out"]:
        reason = "; ".join(group_faults + errors) or f"no figure printed (exit {record['exit']})"
        lines = lines or [{"row": "", "figure": "any", "value": "none", "limit": "", "result": "failed",
                           "reason": reason, "signoff": "no row line"}]
    # (text, where): where is the crossing, so that the note can join one finding over several crossings
    where = crossing_name(record["process"], record["vdd"], record["temp"])
    findings = []
    for run in runs if not group_faults else []:
        sample = f" sample {run['sample']}" if run["sample"] else ""
        if run["failed"]:
            findings.append((f"measures that failed: {some(run['failed'])}", where + sample))
        redefined = [match[1] for warning in run["warnings"] if (match := re.match(r"Warning: redefinition of \.subckt (\S+), ignored", warning))]
        if redefined:
            findings.append((f"ngspice warns that subcircuits are defined twice and ignores the second copy: {', '.join(redefined)}", where + sample))
        for warning in run["warnings"]:
            if not warning.startswith("Warning: redefinition of .subckt"):
                findings.append((f"ngspice: {warning.strip()}", where + sample))
        if run["fallback"]:
            findings.append(("an operating point converged only by ngspice's transient fallback", where + sample))
    for line in lines:
        signoff_word = line["signoff"].split()[0]
        mine = line["result"].split()[0]
        if signoff_word in ("met", "missed") and mine in ("met", "missed") and signoff_word != mine:
            findings.append((f"row {line['row']} is {mine} in this note and {line['signoff']} in signoff's row line"
                             + " (this note holds each sample to the limit)" * ("sample" in line["figure"]), where))
    if record["exit"] not in (0, 1) and not record["timed_out"]:
        findings.append((f"signoff sim exited {record['exit']}: " + "; ".join(errors[-2:]), where))
    cells = sorted({name for run in runs for name in run["extracted"]})
    return {"lines": lines, "netlists": netlists, "findings": findings, "groups": groups, "extracted": cells,
            "fault": "; ".join(group_faults)}


def some(names, most=8):
    return ", ".join(names[:most]) + (f" and {len(names) - most} more" if len(names) > most else "")


def git(*words):
    done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.rstrip("\n") if done.returncode == 0 else ""


def changed_since(moment, commit):
    """The files that the runs read and that changed after moment, as paths from the project's root.

    A configuration that differs from the commit only in its [[fault]] entries is named as such: no run reads those.
    """
    found = []
    for pattern in INPUTS:
        for path in sorted(ROOT.glob(pattern)):
            if path.is_file() and path.stat().st_mtime > moment.timestamp():
                name = str(path.relative_to(ROOT))
                if path.suffix == ".toml" and (before := git("show", f"{commit}:{name}")):
                    now, then = tomllib.loads(path.read_text()), tomllib.loads(before)
                    if now == then:
                        continue
                    if {key: value for key, value in now.items() if key != "fault"} == {key: value for key, value in then.items() if key != "fault"}:
                        name += f" (its [[fault]] entries alone differ from {commit})"
                found.append(name)
    return found


def cell(text):
    return str(text).replace("|", r"\|")


def write_note(records, started, finished):
    rows = spec_rows()
    head = records[0].get("git") or {"commit": "unknown", "changed": []}
    changed = head["changed"]
    total = sum(record["seconds"] for record in records)
    when = started.strftime("%Y-%m-%d") if started else "an unknown date"
    dirty = f", with uncommitted changes in {some(changed)}" if changed else ""
    later = sorted({record.get("head", head["commit"]) for record in records} - {head["commit"]})
    moved = changed_since(started, head["commit"]) if started else []
    sessions = {record.get("session") for record in records}
    out = ["# Corner crossings", ""]
    out.append(f"sim/crossings/run.py generated this note from the {len(records)} `signoff sim` runs in {OUT}/, one folder each, "
               + (f"run from {started:%Y-%m-%d %H:%M} to {finished:%Y-%m-%d %H:%M} UTC" if started and finished else f"run on {when}")
               + f" on commit {head['commit']}{dirty}. "
               + (f"Some runs began on a later commit, {', '.join(later)}. " if later else "")
               + (f"Files that the runs read changed after the runs began: {some(moved)}. " if moved
                  else "No file that the runs read changed after the runs began. ")
               + (f"The runs were made in {len(sessions)} sessions of the script; a session with --resume keeps the runs "
                  f"in {OUT}/ that ended and makes the others. " if len(sessions) > 1 else "")
               + f"The runs took {total / 3600:.1f} hours of single-threaded time, at most three side by side.")
    out.append("")
    out.append("The sign-off pairs each process corner with one supply and temperature. The crossings run each block's shortest "
               "bench once with the process corner at the other ends of the supply and temperature ranges, so that a block "
               "that only works where its corner is usually simulated shows up before the corners count as closed. The macro "
               "has no kit resistor or MIM capacitor in its signal path and Magic's capacitances are fixed numbers, so the "
               "passives crossed against the transistors are the estimated output wire loads: the deck parameter load_scale "
               "scales them by 1.3 at ff and 0.7 at ss, and is 1 elsewhere. Only the whole-macro benches access, wake, "
               "retention and startup have load_scale; the others run without it.")
    out.append("")
    out.append("| Crossing | Process | Supply (V) | Temperature (C) | Load scale |")
    out.append("|---|---|---:|---:|---:|")
    for process, vdd, temp in CROSSINGS:
        out.append(f"| {crossing_name(process, vdd, temp)} | {process} | {vdd:.2f} | {temp} | {LOAD_SCALE.get(process, 1)} |")
    out.append("")
    out.append("Each row's figure is compared with its limit in signoff/dubhe.toml or signoff/dubhe.limits.toml; a run that "
               "crashed, timed out or printed no figure is failed. sense_offset runs 5 mismatch samples, so its sigma is a "
               "5-sample estimate against a row of 30. `signoff sim` takes `--samples` 0 or 2 or more, so read_margin and "
               "hold_sleep run 2 mismatch samples, and each sample is held to the row's limit; hold_sleep's settle flag comes "
               "from its nominal run. The last column gives the status of the row line that `signoff sim` printed, "
               "which for hold_margin_sleep is the mean minus 3 sigma of the 2 samples.")
    out.append("")
    misses, findings = [], {}
    for bench in BLOCKS:
        mine = [record for record in records if record["bench"] == bench]
        if not mine:
            continue
        mine.sort(key=lambda record: CROSSINGS.index((record["process"], record["vdd"], record["temp"])))
        cells = sorted({name for record in mine for name in record["assessed"]["extracted"]})
        out.append(f"## {bench}")
        out.append("")
        out.append(f"Block: {BLOCKS[bench]}. "
                   + (f"Extracted netlist of {', '.join(cells)}; the other cells run on their schematics." if cells
                      else "Every cell runs on its schematic."))
        out.append("")
        out.append("| Crossing | Supply (V) | Temperature (C) | Load scale | Figure | Value | Limit | Result | signoff row line |")
        out.append("|---|---:|---:|---:|---|---:|---|---|---|")
        for record in mine:
            name = crossing_name(record["process"], record["vdd"], record["temp"])
            scale = "" if record["load_scale"] is None else f"{record['load_scale']}"
            place = f"{bench} at {name} ({record['vdd']:.2f} V, {record['temp']} C" + (f", load scale {scale}" if scale else "") + ")"
            # a run that failed as a whole gets one entry in the list, with every figure that it lost
            whole = f"timed out after {RUN_HOURS} hours" if record["timed_out"] else record["assessed"]["fault"]
            lost = []
            for line in record["assessed"]["lines"]:
                reason = "the run failed, see the list below" if whole and line["result"] == "failed" else line["reason"]
                result = line["result"] + (f": {reason}" if reason else "")
                out.append(f"| {name} | {record['vdd']:.2f} | {record['temp']} | {scale or 'none'} | {cell(line['figure'])} | "
                           f"{cell(line['value'])} | {cell(line['limit'])} | {cell(result)} | {cell(line['signoff'])} |")
                if whole and line["result"] == "failed":
                    lost.append(line["figure"])
                elif line["result"].startswith(("missed", "failed")):
                    misses.append(f"{place}: {line['figure']} = {line['value']}, {line['result']}"
                                  + (f" ({line['limit']})" if line["limit"] else "") + (f": {line['reason']}" if line["reason"] else ""))
            if lost:
                misses.append(f"{place}: the run failed, so {', '.join(lost)} {'has' if len(lost) == 1 else 'have'} no value: {whole}")
            for text, where in record["assessed"]["findings"]:
                findings.setdefault((bench, text), []).append(where)
        out.append("")
        out.append("Commands, each from the project's root, with run time and exit status:")
        out.append("")
        for record in mine:
            status = "timed out" if record["timed_out"] else f"exit {record['exit']}"
            out.append(f"- `{record['command']}` ({record['seconds']} s, {status})")
        out.append("")
    out.append("## Misses and failures")
    out.append("")
    out += [f"- {cell(line)}" for line in misses] or ["None: every figure met its row's limit."]
    out.append("")
    if findings:
        out.append("## Other findings in the logs")
        out.append("")
        out += [f"- {bench}, {cell(text)} (at {', '.join(where)})" for (bench, text), where in findings.items()]
        out.append("")
    (ROOT / NOTE).write_text("\n".join(out))


def load_records():
    records = []
    for bench, samples in BENCHES:
        for process, vdd, temp in CROSSINGS:
            _, folder = command_of(bench, samples, process, vdd, temp)
            state = ROOT / folder / STATE
            if state.is_file():
                records.append(json.loads(state.read_text()))
    return records


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--workers", type=int, default=MOST_WORKERS, help=f"runs side by side, at most {MOST_WORKERS}")
    parser.add_argument("--note-only", action="store_true", help="write the note from the run folders that exist")
    parser.add_argument("--resume", action="store_true", help="keep the runs that ended and run only the others")
    args = parser.parse_args()
    workers = max(1, min(args.workers, MOST_WORKERS))
    rows = spec_rows()
    if args.note_only:
        records = load_records()
        if not records:
            sys.exit(f"no runs under {OUT}")
        times = [datetime.datetime.fromisoformat(record[key]) for record in records for key in ("started", "finished") if key in record]
        started, finished = (min(times), max(times)) if times else (None, None)
    else:
        head = {"commit": git("rev-parse", "--short", "HEAD"),
                "changed": [line[3:] for line in git("status", "--porcelain", "--untracked-files=no").split("\n") if line]}
        jobs = [(bench, samples, *crossing) for bench, samples in BENCHES for crossing in CROSSINGS]
        started = datetime.datetime.now(datetime.timezone.utc)
        # a run that ended has its record; one stopped from outside has none, or a negative exit status
        kept = {record["folder"]: record for record in load_records() if record["exit"] >= 0 or record["timed_out"]} if args.resume else {}
        if kept:
            print(f"keeping {len(kept)} runs that ended", flush=True)
        lock = threading.Lock()

        def timed(job):
            if (folder := command_of(*job)[1]) in kept:
                return kept[folder]
            begun = datetime.datetime.now(datetime.timezone.utc)
            commit = git("rev-parse", "--short", "HEAD")
            record = run_one(job)
            record |= {"started": begun.isoformat(), "finished": datetime.datetime.now(datetime.timezone.utc).isoformat(),
                       "git": head, "head": commit, "session": started.isoformat()}
            with lock:
                (ROOT / record["folder"] / STATE).write_text(json.dumps(record, indent=1))
            return record

        with ThreadPoolExecutor(workers) as pool:
            records = list(pool.map(timed, jobs))
        finished = datetime.datetime.now(datetime.timezone.utc)
        started = min(datetime.datetime.fromisoformat(record["started"]) for record in records)
    for record in records:
        record["assessed"] = assess(record, rows)
    write_note(records, started, finished)
    failed = sum(line["result"].startswith(("missed", "failed")) for record in records for line in record["assessed"]["lines"])
    print(f"wrote {NOTE}: {len(records)} runs, {failed} figures missed or failed")


if __name__ == "__main__":
    main()
