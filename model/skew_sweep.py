#!/usr/bin/env python3
# Forwarded-clock skew sweep on the model
import argparse
import datetime
import hashlib
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import run  # noqa: E402

CORNERS = ["tt_0p70_25c", "ss_0p665_125c", "ff_0p735_m40c"]
SKEWS_PS = [float(skew) for skew in range(-50, 51, 10)]
SEED = 1
PRBS_WORDS = 2000
FOLDER = ROOT / "build" / "run" / "skew"
TABLE = ROOT / "doc" / "skew_sweep.rst"
CHARACTERISE = ROOT / "model" / "characterise.py"

# Largest code of each trained field, the smallest being 0
CODE_ENDS = {"level_even": 127, "level_odd": 127, "gain_even": 15, "gain_odd": 15, "rep_delay": 15, "deskew": 127}
NEEDED = ["lanes_error_free", "eye_width_centred_ui", "eye_height_mv", "prbs_bits_per_lane", "assertions"]
FIELDS = ["skew_ps", "lanes_trained", "lanes_error_free", "training_us", "eye_width_ui", "eye_height_mv",
          "prbs_bits_per_lane", "codes_at_end"]
LANE_LINE = re.compile(r"^model: lane +(\d+) (near|far ) status 0x([0-9a-f]{2}) level +(\d+)/ *(\d+) "
                       r"gain +(\d+)/ *(\d+) delay +(\d+) deskew +(\d+)$")


class SweepError(RuntimeError):
    pass


def say(text):
    print(f"skew-sweep: {text}", flush=True)


def parse_run(text):
    """Figures, trained lanes and end-of-range codes of one harness run."""
    try:
        figures = run.parse_figures(text)
    except run.ModelError as error:
        raise SweepError(str(error)) from error
    for name in NEEDED:
        if name not in figures:
            raise SweepError(f"the run printed no {name}")

    ends = {}
    at_ends = []
    for line in text.splitlines():
        if not line.startswith("model: lane ") or " status " not in line:
            continue
        match = LANE_LINE.match(line)
        if not match:
            raise SweepError(f"unreadable lane line: {line!r}")
        lane, end = int(match.group(1)), match.group(2).strip()
        if (lane, end) in ends:
            raise SweepError(f"lane {lane} {end} is reported twice")
        if lane >= run.LANES:
            raise SweepError(f"no lane {lane}")
        status = int(match.group(3), 16)
        codes = dict(zip(CODE_ENDS, (int(group) for group in match.groups()[3:])))
        ends[(lane, end)] = status
        for name, top in CODE_ENDS.items():
            if codes[name] > top:
                raise SweepError(f"lane {lane} {end} {name} {codes[name]} is beyond its range")
            if codes[name] in (0, top):
                at_ends.append(f"{lane}{end[0]} {name} {codes[name]}")
    missing = [f"{lane} {end}" for lane in range(run.LANES) for end in ("near", "far") if (lane, end) not in ends]
    if missing:
        raise SweepError(f"no codes for lane {missing[0]}")

    trained = sum(all(ends[(lane, end)] & 0x10 for end in ("near", "far")) for lane in range(run.LANES))
    flagged = sum(bool(status & 0xe0) for status in ends.values())
    return {
        "lanes_trained": trained,
        "lanes_error_free": int(figures["lanes_error_free"]),
        "ends_flagged": flagged,
        "training_us": figures.get("training_us"),
        "eye_width_ui": figures["eye_width_centred_ui"],
        "eye_height_mv": figures["eye_height_mv"],
        "prbs_bits_per_lane": int(figures["prbs_bits_per_lane"]),
        "assertions": int(figures["assertions"]),
        "codes_at_end": at_ends,
    }


def harness_extra(skew_ps, phase_ps, prbs_words=PRBS_WORDS, seed=SEED):
    extra = ["--seed", str(seed), "--prbs-words", str(prbs_words), "--no-wake", "--skew", f"{skew_ps:g}"]
    for setting in run.far_phase_settings(phase_ps):
        extra += ["--set", setting]
    return extra


def tree_state():
    """Commit and whether the tracked files match it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise SweepError(f"git could not name the commit: {error}") from error
    changed = [line for line in status.stdout.splitlines() if line.strip()]
    return commit.stdout.strip(), not changed, changed


def harness_hash():
    return hashlib.sha256(run.HARNESS.read_bytes()).hexdigest()


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


class Job:
    def __init__(self, name, line, log, environment=None):
        self.name, self.line, self.log, self.environment = name, line, Path(log), environment
        self.process = None

    def start(self):
        self.log.parent.mkdir(parents=True, exist_ok=True)
        self.handle = open(self.log, "w")
        say(f"starting {self.name}, log {shown(self.log)}")
        self.process = subprocess.Popen([str(part) for part in self.line], cwd=ROOT, stdout=self.handle,
                                        stderr=subprocess.STDOUT, env=self.environment)

    def finish(self):
        code = self.process.wait()
        self.handle.close()
        return code, self.log.read_text()


def next_finished(running):
    """The running job whose process has ended, left unreaped so that Popen collects its exit code."""
    pid = os.waitid(os.P_ALL, 0, os.WEXITED | os.WNOWAIT).si_pid
    for job in running:
        if job.process.pid == pid:
            return job
    raise SweepError(f"process {pid} is none of the sweep's jobs")


def sweep(folder, corners, skews, jobs, prbs_words):
    """Characterise each corner, then train the model at every skew, at most `jobs` processes at once."""
    folder = Path(folder).resolve()
    commit, clean, changed = tree_state()
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    result = {"command": " ".join(["python3", "model/skew_sweep.py", *sys.argv[1:]]), "commit": commit,
              "clean": clean, "changed": changed, "date": started, "seed": SEED, "prbs_words": prbs_words,
              "skew_meaning": "every lane's near end launches skew_ps after the forwarded clock (harness --skew)",
              "harness_sha256": harness_hash(), "corners": {}}

    # Characterise with one simulator each so that jobs bounds the processes
    environment = {**os.environ, "MODEL_CHARACTERISE_JOBS": "1"}
    waiting = [Job(f"characterisation at {corner}",
                   [sys.executable, CHARACTERISE, "--corner", corner,
                    "--out", folder / corner / "measured.txt", "--folder", folder / corner / "char"],
                   folder / corner / "characterise.log", environment) for corner in corners]
    for job in waiting:
        job.corner, job.skew = job.name.split()[-1], None
    running, failures = [], []

    while waiting or running:
        while waiting and len(running) < jobs:
            job = waiting.pop(0)

            # Refuse a harness rebuilt during the sweep, because its runs would mix two models
            if job.skew is not None and harness_hash() != result["harness_sha256"]:
                failures.append(f"{job.name}: the harness changed during the sweep")
                say(failures[-1])
                result["corners"][job.corner]["runs"].append(
                    {"skew_ps": job.skew, "log": shown(job.log), "error": "the harness changed during the sweep"})
                continue
            job.start()
            running.append(job)
        if not running:
            break

        # Wait for whichever job ends first, then queue what it unlocks
        job = next_finished(running)
        running.remove(job)
        code, text = job.finish()
        corner = job.corner
        entry = result["corners"].setdefault(corner, {"runs": []})
        if job.skew is None:
            if code != 0:
                failures.append(f"characterisation at {corner} stopped with exit {code}")
                say(failures[-1])
                entry["error"] = failures[-1]
                continue
            cpu = run.parse_figures("\n".join(line for line in text.splitlines() if line.startswith("characterise_cpu_s")))
            entry["characterise_cpu_s"] = cpu.get("characterise_cpu_s")
            files = run.parameter_files(corner, folder / corner, folder / corner / "measured.txt")
            phase = run.far_phase(run.read_parameters(files))
            entry["far_phase_ps"] = phase
            say(f"{corner} characterised, far ends launch at {phase:.2f} ps")
            for skew in skews:
                log = folder / corner / f"skew_{skew:+.0f}ps.log"
                queued = Job(f"{corner} at {skew:+.0f} ps", run.command(files, harness_extra(skew, phase, prbs_words)), log)
                queued.corner, queued.skew = corner, skew
                waiting.append(queued)
            continue

        record = {"skew_ps": job.skew, "log": shown(job.log)}
        try:
            if code != 0:
                raise SweepError(f"the harness stopped with exit {code}")
            record.update(parse_run(text))
            say(f"{job.name}: {record['lanes_trained']} trained, {record['lanes_error_free']} error-free, "
                f"eye {record['eye_width_ui']:.3f} UI {record['eye_height_mv']:.1f} mV")
        except SweepError as error:
            record["error"] = str(error)
            failures.append(f"{job.name}: {error}")
            say(failures[-1])
        entry["runs"].append(record)

    for entry in result["corners"].values():
        entry["runs"].sort(key=lambda record: record["skew_ps"])
    result["failures"] = failures
    return result


# Table
def corner_table(corner, entry):
    """One reStructuredText table of a corner's runs."""
    if "error" in entry:
        raise SweepError(f"{corner}: {entry['error']}")
    if not entry.get("runs"):
        raise SweepError(f"{corner}: no runs")
    head = ["Skew (ps)", "Trained", "Error-free", "Training (µs)", "Eye width (UI)", "Eye height (mV)",
            "Codes at an end"]
    rows = []
    for record in entry["runs"]:
        if "error" in record:
            raise SweepError(f"{corner} at {record.get('skew_ps', 0):+.0f} ps: {record['error']}")
        for name in FIELDS:
            if name not in record:
                raise SweepError(f"{corner}: a run has no {name}")
        training = "not done" if record["training_us"] is None else f"{record['training_us']:.1f}"
        rows.append([f"{record['skew_ps']:+.0f}" if record["skew_ps"] else "0", f"{record['lanes_trained']}/16", f"{record['lanes_error_free']}/16",
                     training, f"{record['eye_width_ui']:.3f}", f"{record['eye_height_mv']:.1f}",
                     str(len(record["codes_at_end"]))])
    skews = [record["skew_ps"] for record in entry["runs"]]
    if len(set(skews)) != len(skews):
        raise SweepError(f"{corner}: a skew appears twice")
    widths = [max(len(text) for text in column) for column in zip(head, *rows)]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(text.ljust(width) for text, width in zip(head, widths)).rstrip(), rule]
    lines += [" ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def code_notes(corner, entry):
    notes = []
    for record in entry["runs"]:
        if record["codes_at_end"]:
            notes.append(f"At {record['skew_ps']:+.0f} ps: " + ", ".join(record["codes_at_end"]) + ".")
    return notes


def summary(result):
    """One sentence on the whole sweep, from its figures."""
    records = [(corner, record) for corner in CORNERS for record in result["corners"][corner]["runs"]]
    clean = sum(record["lanes_error_free"] == run.LANES for _, record in records)
    ends = sum(bool(record["codes_at_end"]) for _, record in records)
    corner, worst = min(records, key=lambda item: item[1]["eye_width_ui"])
    text = f"In {clean} of the {len(records)} runs all 16 lanes trained and were error-free. "
    if ends:
        text += f"In {ends} runs a trained code ended at an end of its range. "
    else:
        text += "No trained code ended at an end of its range. "
    return text + (f"The narrowest eye was {worst['eye_width_ui']:.3f} UI, at {corner} with "
                   f"{worst['skew_ps']:+.0f} ps of skew.")


def table_text(result):
    for name in ("command", "commit", "clean", "date", "corners", "seed"):
        if name not in result:
            raise SweepError(f"the sweep result has no {name}")
    missing = [corner for corner in CORNERS if corner not in result["corners"]]
    if missing:
        raise SweepError(f"the sweep result has no corner {missing[0]}")
    tables = []
    for corner in CORNERS:
        entry = result["corners"][corner]
        title = f"Corner {corner}"
        tables += [title, "-" * len(title), ""]
        tables += corner_table(corner, entry)
        tables.append("")
        notes = code_notes(corner, entry)
        if notes:
            tables += ["Codes that ended at 0 or at the top of their range (lane, n near or f far, code):", ""]
            tables += [f"- {note}" for note in notes]
            tables.append("")

    # Bits of each PRBS checker, one checker at each end of a lane
    bits = {record["prbs_bits_per_lane"] // 2 for entry in result["corners"].values() for record in entry["runs"]}
    runs = sum(len(entry["runs"]) for entry in result["corners"].values())
    tree = "clean" if result["clean"] else "not clean, with uncommitted changes to " + ", ".join(
        line[3:] for line in result.get("changed", []))
    run_name = f"commit {result['commit'][:12]}, {result['date']}"
    lines = [
        ".. Generated by make skew-sweep: python3 model/skew_sweep.py --jobs 2, then --table, from sweep.json.",
        f".. Run: {result['command']} at commit {result['commit']}, started {result['date']}, tree {tree}.",
        "",
        "Forwarded-clock skew sweep",
        "==========================",
        "",
        "This sweep shows how far the forwarded clock can be skewed against a lane before training or the "
        "received eye suffers. The 16-lane model is trained at every corner with a skew from -50 ps to +50 ps "
        "in 10 ps steps, and every lane sees the same skew. The skew is the model harness's own input "
        "(``--skew``), which moves the launch of each lane's near end against the forwarded clock edge. "
        "A positive skew means that the lane sees the forwarded clock late, as lanes 8 to 15 do in the model "
        "bench's 35 ps case. The far ends launch at the phase that puts their pulse peak on the own edges, "
        "as in the model bench.",
        "",
        "Every figure here comes from the model, on block figures that ``model/characterise.py`` measured on "
        "the schematic cells at the same corner at the start of the sweep. No transistor lane was simulated "
        f"and nothing is extracted. The sweep made {runs} model runs. After training, both ends of every lane "
        f"ran PRBS7 and each PRBS checker saw {' or '.join(f'{bit:,}' for bit in sorted(bits))} bits, with "
        f"the model's own noise and jitter and seed {result['seed']} at every skew. An error-free lane at this "
        "count bounds its error rate only near the inverse of the count, so the figures are estimates.",
        "",
        "Read the tables as follows. A lane counts as trained when both of its ends set ``trained``, and as "
        "error-free when it is trained and neither PRBS checker counted an error. Training time is the time "
        "until all 32 ends were trained. Eye width is the centred width of the near-end sampler eyes (twice "
        "the nearer edge from the trained instant, in steps of 1/16 UI), and eye height is their opening at "
        "the trained instant. Both are the worst over the 16 lanes and their two samplers. The last column "
        "counts the trained codes (reference level and gain of each sampler, replica delay and deskew, over "
        "both ends of all lanes) that ended at 0 or at the top of their range.",
        "",
        summary(result),
        "",
        *tables,
        "Eye width against skew",
        "----------------------",
        "",
        ".. figure:: plots/skew_sweep.png",
        "",
        f"   Centred eye width against forwarded-clock skew at the three corners, from the model ({run_name}).",
        "",
    ]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Train the model over forwarded-clock skews at every corner.")
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--corners", nargs="*", default=CORNERS, choices=CORNERS)
    parser.add_argument("--prbs-words", type=int, default=PRBS_WORDS)
    parser.add_argument("--table", action="store_true", help="only write the table from the sweep's JSON")
    parser.add_argument("--out", default=str(TABLE))
    arguments = parser.parse_args()
    folder = Path(arguments.folder)
    summary = folder / "sweep.json"

    try:
        if arguments.table:
            if not summary.exists():
                raise SweepError(f"no sweep result {summary}")
            try:
                result = json.loads(summary.read_text())
            except json.JSONDecodeError as error:
                raise SweepError(f"{summary}: {error}") from error
            Path(arguments.out).write_text(table_text(result))
            say(f"table written to {arguments.out}")
            return 0
        if arguments.jobs < 1:
            raise SweepError("--jobs must be at least 1")
        if not run.HARNESS.exists():
            raise SweepError(f"{run.HARNESS} is missing: run make model-build")
        result = sweep(folder, arguments.corners, SKEWS_PS, arguments.jobs, arguments.prbs_words)
    except (SweepError, run.ModelError) as error:
        say(f"failed: {error}")
        return 1

    folder.mkdir(parents=True, exist_ok=True)
    summary.write_text(json.dumps(result, indent=1) + "\n")
    say(f"results written to {summary}")
    if result["failures"]:
        say(f"{len(result['failures'])} steps failed")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
