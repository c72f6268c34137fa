#!/usr/bin/env python3
"""Converter transient with a retry on an ngspice time-step stop"""
import os
import re
import subprocess
import sys
import time

# Maximum step (ns) and reltol of the converter decks, and the tighter reltol of a rerun. ngspice can stop with "timestep too small" at a comparator flip or a dead-time edge, and such a stop
# is repeatable for one deck but moves with any change of the circuit or the step settings. A rerun therefore replays
# the same deck, which reaches the stop along the same time points, and pauses 100 ns before it to take the tenfold
# tighter reltol up to 200 ns after it. Up to three such windows are taken; a stop inside a window, or a fourth stop,
# leaves the whole run at the tighter reltol, which costs about twice the time.
MAX_STEP_NS = 2.0
RELTOL = 1e-3
TIGHT_RELTOL = 1e-4
WINDOW_BEFORE_S = 100e-9
WINDOW_AFTER_S = 200e-9
MAX_WINDOWS = 3
END_TIME = re.compile(r"^time\[length\(time\)-1\] = (\S+)", flags=re.M)
STALL = "Timestep too small"
TRAN = re.compile(r"\s*tran\s")

# ngspice lowercases the netlist, the co-simulator path of d_cosim included, so the deck names a lowercase link in
# its run folder. A co-simulator that still cannot load leaves the machine without ports, and ngspice can then
# wait in its Icarus shim for good, so the run is stopped as soon as its log says so.
COSIM_ARGS = re.compile(r'sim_args=\["\$ROOT/([^"]+)"\]')
COSIM_FAULTS = ("Unable to open input file", "mismatched XSPICE/co-simulator")
POLL_S = 0.5


class TransientError(Exception):
    pass


def required(name):
    """A setting that signoff passes in the environment; the bench stops without it."""
    value = os.environ.get(name)
    if not value:
        sys.exit(f"{os.path.basename(sys.argv[0])}: {name} is not set")
    return value


def board(root, top=None):
    """benches/board.inc with the project's paths made absolute, and the top from top where given."""
    with open(os.path.join(root, "benches", "board.inc")) as handle:
        text = handle.read()
    text = COSIM_ARGS.sub(lambda match: f'sim_args=["./{cosim_link(match.group(1))}"]', text)
    text = text.replace("$ROOT", root)
    if top:
        if ".include spice/varirail.sp" not in text:
            raise TransientError("board.inc does not include spice/varirail.sp")
        text = text.replace(".include spice/varirail.sp", f".include {top}")
    return text.replace(".include spice/", f".include {root}/spice/")


def cosim_link(path):
    """Name of the run folder's link to a co-simulator under the project's root."""
    return "cosim_" + os.path.basename(path).lower()


def link_cosims(root, folder):
    """Link every co-simulator that board.inc names into the run folder under its lowercase name."""
    with open(os.path.join(root, "benches", "board.inc")) as handle:
        paths = COSIM_ARGS.findall(handle.read())
    for path in paths:
        target = os.path.join(root, path)
        if not os.path.exists(target):
            raise TransientError(f"the co-simulator {target} is missing; make rtl builds it")
        link = os.path.join(folder, cosim_link(path))
        if os.path.lexists(link):
            os.remove(link)
        os.symlink(target, link)


def wait(process, log_path):
    """Wait for ngspice; stop it at once when its log says that the co-simulator did not load."""
    seen = 0
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            return status, usage, None
        with open(log_path, "rb") as handle:
            handle.seek(seen)
            text = handle.read().decode("latin-1")
        cut = text.rfind("\n") + 1
        seen += cut
        for line in text[:cut].splitlines():
            if any(fault in line for fault in COSIM_FAULTS):
                process.kill()
                _, status, usage = os.wait4(process.pid, 0)
                return status, usage, line.strip()
        time.sleep(POLL_S)


def header_params(header):
    """The .param lines of the sign-off header, repeated after the deck so that a bench setting wins over its default."""
    with open(header) as handle:
        return [line.rstrip("\n") for line in handle if re.match(r"\s*\.param\s", line, flags=re.I)]


def deck_text(root, deck, header, netlist, max_step_ns, reltol, top=None, windows=()):
    """A converter deck made to run on its own: header, netlist, board, the attempt's step settings and windows."""
    with open(deck) as handle:
        lines = handle.read().split("\n")
    fields = tran_fields(deck, lines)
    command = " ".join(fields[:4] + [f"{max_step_ns}n"])
    body = []
    for line in lines[1:]:
        if re.match(r"\s*\.include\s+benches/board\.inc\s*$", line, flags=re.I):
            body.append(board(root, top))
        elif TRAN.match(line):
            body.extend(windowed(command, spice_number(fields[2]), reltol, windows))
        elif re.match(r"\s*\.end\s*$", line, flags=re.I):
            continue
        else:
            body.append(line)
    text = "\n".join(body)
    if ".options method=gear reltol=1e-3 " not in text:
        raise TransientError(f"{deck}: the board options line is missing")
    text = text.replace(".options method=gear reltol=1e-3 ", f".options method=gear reltol={reltol:g} ")
    params = "\n".join(header_params(header))
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{text}\n{params}\n.end\n"


def windowed(command, stop_s, reltol, windows):
    """Control lines that run command and pause at each window to take the tighter reltol inside it."""
    if not windows:
        return [command]
    lines = []
    for number, (start, end) in enumerate(windows):
        if not 0.0 < start < end <= stop_s:
            raise TransientError(f"the window {start:g} to {end:g} s does not lie inside the run of {stop_s:g} s")
        if number and start <= windows[number - 1][1]:
            raise TransientError("the windows must be in order and apart")
        lines.append(f"stop when time > {start:.9g}")
        lines.append(command if number == 0 else "resume")
        lines += ["delete all", f"option reltol={TIGHT_RELTOL:g}"]
        if end < stop_s:
            lines += [f"stop when time > {end:.9g}", "resume", "delete all", f"option reltol={reltol:g}"]
    if windows[-1][1] < stop_s:
        lines.append("resume")
    lines.append("print time[length(time)-1]")
    return lines


def add_window(windows, stall_s, stop_s):
    """The windows with one more around a stop at stall_s, merged with any it overlaps."""
    start = max(stall_s - WINDOW_BEFORE_S, stall_s / 2)
    end = min(stall_s + WINDOW_AFTER_S, stop_s)
    merged = []
    for window in sorted(list(windows) + [(start, end)]):
        if merged and window[0] <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], window[1]))
        else:
            merged.append(window)
    return merged


def run(root, deck, header, netlist, folder, log_name="run.log", top=None, max_attempts=None):
    """Run a deck in folder until one attempt finishes. Returns (attempts used, CPU seconds of every attempt)."""
    cpu = 0.0
    link_cosims(root, folder)
    with open(deck) as handle:
        stop_s = spice_number(tran_fields(deck, handle.read().split("\n"))[2])
    reltol, windows = RELTOL, []
    number = 0
    while True:
        number += 1
        path = os.path.join(folder, "run.sp")
        with open(path, "w") as handle:
            handle.write(deck_text(root, deck, header, netlist, MAX_STEP_NS, reltol, top, windows))
        shown = ", ".join(f"{start * 1e6:.4f} to {end * 1e6:.4f} us" for start, end in windows)
        print(f"transient.py: {os.path.basename(deck)} attempt {number}, {MAX_STEP_NS} ns maximum step, "
              f"reltol {reltol:g}"
              + (f", reltol {TIGHT_RELTOL:g} from {shown}" if windows else ""), file=sys.stderr)
        log_path = os.path.join(folder, log_name)
        with open(log_path, "w") as log:
            process = subprocess.Popen(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
            status, usage, fault = wait(process, log_path)
        cpu += usage.ru_utime + usage.ru_stime
        if fault:
            raise TransientError(f"ngspice could not load the co-simulator of {deck} ({fault!r}, see {log_path})")
        with open(log_path, errors="replace") as handle:
            text = handle.read()
        stalled = STALL in text
        if os.waitstatus_to_exitcode(status) == 0 and not stalled and "simulation(s) aborted" not in text:
            if windows:
                check_end(text, stop_s, log_path)
            return number, cpu
        if not stalled:
            raise TransientError(f"ngspice failed on {deck} (see {os.path.join(folder, log_name)})")
        kept = keep_log(folder, log_name, number)
        stall = stall_time(text)
        print(f"transient.py: attempt {number} stopped on its time step at {stall} s; its log is {kept}",
              file=sys.stderr)
        if reltol == TIGHT_RELTOL or number == max_attempts:
            raise TransientError(f"every attempt on {deck} stopped on its time step (logs {log_name}.attempt*)")
        stall_s = spice_number(stall)
        if len(windows) == MAX_WINDOWS or any(start <= stall_s <= end for start, end in windows):
            reltol, windows = TIGHT_RELTOL, []
        else:
            windows = add_window(windows, stall_s, stop_s)


def tran_fields(deck, lines):
    """The fields of the deck's one tran line, below its title."""
    found = [line.split() for line in lines[1:] if TRAN.match(line)]
    if len(found) != 1:
        raise TransientError(f"{deck}: expected one tran line, found {len(found)}")
    if len(found[0]) != 5:
        raise TransientError(f"{deck}: the tran line must give step, stop, start and maximum step")
    return found[0]


def check_end(text, stop_s, log_path):
    """A run paused at its windows must still reach its stop time."""
    ends = END_TIME.findall(text)
    if not ends:
        raise TransientError(f"the windowed run does not print its last time point (see {log_path})")
    reached = spice_number(ends[-1])
    if reached < stop_s * (1.0 - 1e-6):
        raise TransientError(f"the windowed run ended at {reached:g} s, before {stop_s:g} s (see {log_path})")


def spice_number(text):
    """A SPICE number with its scale suffix, such as 1n or 2.5u."""
    match = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", text)
    scales = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    if not match or match.group(2).lower() not in scales:
        raise TransientError(f"cannot read the SPICE number {text!r}")
    return float(match.group(1)) * scales[match.group(2).lower()]


def keep_log(folder, log_name, number):
    """Move a stopped attempt's log aside, so that the next attempt's log is the run's log."""
    kept = f"{log_name}.attempt{number}"
    os.replace(os.path.join(folder, log_name), os.path.join(folder, kept))
    return kept


def stall_time(text):
    """The simulated time at which ngspice stopped, as it printed it."""
    match = re.search(STALL + r"; time = ([^,\s]+)", text)
    if not match:
        raise TransientError("ngspice reported a time-step stop without its time")
    return match.group(1)
