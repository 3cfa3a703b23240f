"""CPU minutes of the jobs of signoff runs, and the wall time that two cores would take.

Usage: python3 -m coldtrim.cpu_report [build/signoff/cold_trim build/signoff/ptat_core] [--out doc/cpu_time.md]
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORKERS = 2
TWO_THREADS = {"flow"}      # benches that keep two cores busy
SLACK_SECONDS = 1.0         # a log stamped this far before its command is still read as zero minutes


class ReportError(Exception):
    pass


def default_folders():
    """The run folder of every configuration of the project, as `make signoff` leaves them."""
    configs = sorted(path for path in (ROOT / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml"))
    return [ROOT / "build" / "signoff" / config.stem for config in configs]


def span(command):
    """Start of one command and the last write of its log, in seconds."""
    log = command.with_suffix("")
    if not log.exists():
        raise ReportError(f"{command} has no log {log.name}: the job did not finish")
    start, end = command.stat().st_mtime, log.stat().st_mtime
    if end < start - SLACK_SECONDS:
        raise ReportError(f"{log} was last written {start - end:.0f} s before its command started")
    return start, max(start, end)


def chains(spans):
    """Minutes of each job in one folder. A command that starts after another has ended follows it in the
    same job (a run and its post-processing, a fault's patch and build), and overlapping commands are jobs of
    their own (the DRC decks)."""
    ends, minutes = [], []
    for start, end in sorted(spans):
        for index, last in enumerate(ends):
            if start >= last - SLACK_SECONDS:
                ends[index] = end
                minutes[index] += (end - start) / 60
                break
        else:
            ends.append(end)
            minutes.append((end - start) / 60)
    return minutes


def is_fault_wrapper(command, folder):
    """A planted fault's own `signoff run`, whose jobs are read from its run folder instead."""
    parts = command.relative_to(folder).parts
    return len(parts) == 3 and parts[0] == "faults" and parts[2] == "run.log.cmd"


def group_of(relative):
    """Bench, cell or fault that one job folder belongs to."""
    parts = relative.parts
    if parts[0] == "faults":
        return "faults", parts[1]
    if parts[0] == "spec" and len(parts) > 1:
        return "rows", parts[1]
    if parts[0] == "cells" and len(parts) > 1:
        return "rows", f"{parts[1]} extraction and LVS"
    return "rows", parts[0]


def jobs(folder):
    """Every job of one configuration's run folder: (part, group, minutes, threads)."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ReportError(f"{folder} is missing: no signoff run to read")
    if not (folder / "report.json").exists():
        raise ReportError(f"{folder} has no report.json: the signoff run did not finish")
    if not (folder / "spec").is_dir():
        raise ReportError(f"{folder / 'spec'} is missing: the run simulated no row")
    spans = {}
    for command in sorted(folder.rglob("*.cmd")):
        if is_fault_wrapper(command, folder):
            inner = command.parent / "run"
            if not any(inner.rglob("*.cmd")):
                raise ReportError(f"{command.parent} ran no job under {inner.name}/")
            continue
        spans.setdefault(command.parent.relative_to(folder), []).append(span(command))
    if not spans:
        raise ReportError(f"{folder} holds no jobs")
    result = []
    for job, found in sorted(spans.items()):
        part, group = group_of(job)
        threads = WORKERS if group in TWO_THREADS else 1
        result += [(part, group, minutes, threads) for minutes in chains(found)]
    return result


def wall_minutes(folder, part):
    """Minutes from the first start to the last log write of one part of a run, as it was run."""
    folder = Path(folder)
    commands = [command for command in folder.rglob("*.cmd")
                if (command.relative_to(folder).parts[0] == "faults") == (part == "faults")]
    if not commands:
        return 0.0
    start = min(command.stat().st_mtime for command in commands)
    end = max(command.with_suffix("").stat().st_mtime for command in commands)
    return (end - start) / 60


def two_core_minutes(durations):
    """Makespan of the longest-first schedule on two workers.

    Each job goes to the worker that frees first, longest job first. A job of two threads holds both.
    """
    workers = [0.0] * WORKERS
    for minutes, threads in sorted(durations, reverse=True):
        if threads >= WORKERS:
            workers = [max(workers) + minutes] * WORKERS
        else:
            index = workers.index(min(workers))
            workers[index] += minutes
    return max(workers)


def report(folders):
    """Per group and per part figures of every folder, in the order the folders were run."""
    groups, parts = [], []
    for folder in folders:
        name = Path(folder).name
        found = jobs(folder)
        for part in ("rows", "faults"):
            chosen = [job for job in found if job[0] == part]
            names = sorted({job[1] for job in chosen})
            for group in names:
                values = [job[2] for job in chosen if job[1] == group]
                groups.append((name, part, group, len(values), sum(values), max(values)))
            parts.append((name, part, len(chosen), sum(job[2] for job in chosen),
                          wall_minutes(folder, part), two_core_minutes([job[2:] for job in chosen])))
    return groups, parts


def markdown(groups, parts, source, label=None):
    lines = [
        "# CPU time of the sign-off benches",
        "",
        f"Generated by `python3 -m coldtrim.cpu_report{source}` from the run folders of `signoff run`;",
        "do not edit this part. Each job is one folder of the run: an ngspice run with its post-processing, a",
        "command bench, an extraction or LVS, a DRC deck, a fault's patch and build. Jobs are single-threaded, so",
        "the time from the start of a job's command to the last write of its log stands for its CPU time, except",
        "the flow, which runs two threads and may take up to twice its figure. A planted fault's jobs are those of",
        "its own run. Sections below the tables are kept when it is generated again.",
        "",
        "Two cores is the sum over the parts, in the order they run, of the longest-first schedule of the",
        "part's measured jobs on two workers: each job goes to the worker that frees first, longest job first, and",
        "the flow holds both. It ignores the order of jobs within a part and the time signoff takes between",
        "jobs, and it scales with the speed of the machine that ran the jobs.",
        "",
    ]
    if label:
        lines += [f"Run: {label}.", ""]
    lines += [
        "| Configuration | Part | Bench or fault | Runs | CPU minutes | Longest run, minutes |",
        "|---|---|---|---|---|---|",
    ]
    for name, part, group, runs, total, longest in groups:
        lines.append(f"| {name} | {part} | {group} | {runs} | {total:.1f} | {longest:.1f} |")
    lines += [
        "",
        "| Configuration | Part | Runs | CPU minutes | Wall minutes as run | Two cores, minutes |",
        "|---|---|---|---|---|---|",
    ]
    for name, part, runs, total, wall, two in parts:
        lines.append(f"| {name} | {part} | {runs} | {total:.1f} | {wall:.1f} | {two:.1f} |")
    runs = sum(row[2] for row in parts)
    total = sum(row[3] for row in parts)
    two = sum(row[5] for row in parts)
    lines.append(f"| all | | {runs} | {total:.1f} | | {two:.1f} |")
    return "\n".join(lines) + "\n"


def kept_sections(text):
    """Everything from the first second-level heading on, with one blank line before it."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.startswith("## "):
            return "\n" + "\n".join(lines[index:]) + "\n"
    return ""


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folders", nargs="*", help="run folders; every configuration's under build/signoff by default")
    parser.add_argument("--out")
    parser.add_argument("--label", help="which run the folders hold, for the record")
    arguments = parser.parse_args()
    folders = arguments.folders or default_folders()
    source = "".join(f" {folder}" for folder in arguments.folders)
    try:
        text = markdown(*report(folders), source, arguments.label)
    except (ReportError, OSError) as error:
        print(f"cpu_report: {error}", file=sys.stderr)
        return 1
    if arguments.out:
        out = Path(arguments.out)
        kept = kept_sections(out.read_text()) if out.exists() else ""
        out.write_text(text + kept)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
