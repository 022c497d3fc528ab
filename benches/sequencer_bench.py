import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SEQUENCER = ROOT / "rtl" / "dubhe_sequencer.sv"
MODEL = ROOT / "rtl" / "dubhe_retain_model.sv"
BENCH = ROOT / "benches" / "sequencer_tb.sv"
# the model bench's figures at tt, copied: benches share no results
PARAMETERS = ROOT / "tests" / "cases" / "model_typical.params"
SEED = 1
CYCLES = 20000
FIGURE = re.compile(r"^(failures|worst_cycles) = (\d+)$")


class BenchError(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} is not installed")
    return path


def elaborate_sequencer(work, rtl=SEQUENCER):
    """The sequencer's RTL as plain Verilog, elaborated by Yosys' read_slang.

    Icarus 13 refuses the RTL's enum-valued conditional assignments ("This assignment requires
    an explicit cast"), so it simulates the RTL as the synthesis flow's own frontend reads it.
    """
    if not Path(rtl).is_file():
        raise BenchError(f"RTL not found: {rtl}")
    out = Path(work) / "dubhe_sequencer.v"
    out.unlink(missing_ok=True)
    done = subprocess.run([tool("yosys"), "-q", "-p", f"read_slang {rtl}; proc; opt_clean; write_verilog -noattr {out}"],
                          capture_output=True, text=True)
    if done.returncode != 0 or not out.is_file() or "module dubhe_sequencer(" not in out.read_text():
        raise BenchError(f"yosys failed on {rtl}: {(done.stderr or done.stdout).strip()[-2000:]}")
    return out


def build(work, top, sources, rtl=SEQUENCER):
    """Compile with Icarus; the elaborated sequencer goes last, under the model's timescale."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    sequencer = elaborate_sequencer(work, rtl)
    program = work / f"{top}.vvp"
    program.unlink(missing_ok=True)
    done = subprocess.run([tool("iverilog"), "-g2012", "-s", top, "-o", str(program), *map(str, sources), str(sequencer)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not program.is_file():
        raise BenchError(f"iverilog failed: {(done.stderr or done.stdout).strip()[-2000:]}")
    return program


def simulate(program, *plusargs):
    done = subprocess.run([tool("vvp"), "-n", str(program), *plusargs], capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"vvp failed with status {done.returncode}: {(done.stdout + done.stderr).strip()[-2000:]}")
    return done.stdout


def main(work=None, parameters=PARAMETERS, rtl=SEQUENCER):
    work = Path(work or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sequencer_bench")
    program = build(work, "sequencer_tb", [BENCH, MODEL], rtl)
    text = simulate(program, f"+params={parameters}", f"+seed={SEED}", f"+cycles={CYCLES}")
    (work / "sequencer_tb.log").write_text(text)
    figures = {}
    for line in text.splitlines():
        if match := FIGURE.match(line.strip()):
            if match[1] in figures:
                raise BenchError(f"the bench printed {match[1]} twice")
            figures[match[1]] = int(match[2])
        else:
            print(line, file=sys.stderr)
    for name in ("failures", "worst_cycles"):
        if name not in figures:
            raise BenchError(f"the bench printed no {name}; see {work / 'sequencer_tb.log'}")
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"sequencer_bench: {error}", file=sys.stderr)
        sys.exit(1)
