"""Shared plumbing for the command benches: write a deck into the run folder, run ngspice on one
thread, and read back the figures it printed as 'name = number'.

Every deck includes the corner's header and the cells exactly as signoff hands them over
($SIGNOFF_HEADER, $SIGNOFF_NETLIST). A deck that errors, or a measure that failed, raises: a
figure that was not simulated is never printed.
"""
import os
import re
import subprocess
import sys
import time

ROOT = os.getcwd()
HEADER = os.environ.get("SIGNOFF_HEADER", "")
NETLIST = os.environ.get("SIGNOFF_NETLIST", "")
RUNDIR = os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "bench"))
CORNER = os.environ.get("SIGNOFF_CORNER", "tt")
VDD = float(os.environ.get("SIGNOFF_VDD", "1.8"))
TEMP = float(os.environ.get("SIGNOFF_TEMP", "27"))
SEED = os.environ.get("SIGNOFF_SEED", "")
# The pump code of the design point, the logic's reset value (rtl/pll_ctrl.sv): 650 uA, of which
# about 60 % reaches the filter in a one-sided pulse (the bank drains ride on vctrl during a pulse
# and leave with their share), so about 400 uA in effect, as the filter was designed for
PUMP_CODE = 12

_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.\[\]()]*)\s*=\s*(" + _NUM + r")\b")


# Scheduling in a whole run: the loop bench's two transistor-loop processes a corner (about 50
# minutes each) are the run's critical path, and signoff starts eight commands at once, some of
# which start two ngspice processes: 16 or so processes on 8 cores slowed the loop past 100 minutes
# (the CI run of commit fcbbfc0). Every other ngspice run therefore yields the processor to the
# loop's (nice 19); the loop bench sets NICE = False for its own. This moves no figure.
NICE = True


class SimError(RuntimeError):
    pass


def top(path):
    """Absolute path of a project file (top/coil.sp, top/powlo_analog.sp)."""
    return os.path.join(ROOT, path)


def includes():
    """The two lines every deck starts with after its title."""
    if not HEADER or not NETLIST:
        raise SimError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run through signoff)")
    return f".include {HEADER}\n.include {NETLIST}\n"


def run(name, deck):
    """Write DECK as RUNDIR/NAME.sp, run ngspice in batch mode, return (figures, log text, stats).

    figures: every 'name = number' line the deck printed (last one wins).
    Raises SimError on an ngspice error, a failed measure, or a non-zero exit.
    """
    os.makedirs(RUNDIR, exist_ok=True)
    path = os.path.join(RUNDIR, name + ".sp")
    with open(path, "w") as f:
        f.write(deck)
    log_path = os.path.join(RUNDIR, name + ".log")
    t0 = time.time()
    cmd = (["nice", "-n", "19"] if NICE else []) + ["ngspice", "-b", path]
    p = subprocess.run(cmd, cwd=RUNDIR, stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, text=True)
    seconds = time.time() - t0
    text = p.stdout
    with open(log_path, "w") as f:
        f.write(text)
    bad = [l for l in text.splitlines()
           if re.search(r"\berror\b|failed|singular matrix|timestep too small|no such vector|"
                        r"could not find|unknown subckt|not found", l, re.I)
           and not re.search(r"no error|warning", l, re.I)]
    if p.returncode != 0 or bad:
        klu = ".options klu\n"
        if klu in deck and any(re.search(r"timestep too small", l, re.I) for l in bad):
            # KLU's Newton can stop on 'timestep too small' where the default sparse solver goes
            # on from the same state (the whole loop at fast, 19 ns into its step case, in the CI
            # run of 3131edd: the bias's PNP named; the same deck without KLU ran on). The deck
            # is run once more, whole, without KLU; its figures are the ones taken, and the
            # stopped run's log is kept beside it as NAME.klu.log.
            os.replace(log_path, os.path.join(RUNDIR, name + ".klu.log"))
            # the note names no ngspice message: signoff reads such words in a command's output
            # as the command's failure (the CI run of a6fd5c7)
            at = re.search(r"time = (\S+),", " ".join(bad))
            log(f"{name}: KLU stopped at t = {at.group(1) if at else '?'} s; the deck runs again "
                f"with the default sparse solver (the stopped run's log: {name}.klu.log)")
            return run(name, deck.replace(klu, "* .options klu: not in this run (KLU stopped on "
                                                "'timestep too small'; NAME.klu.log)\n"
                                                .replace("NAME", name)))
        raise SimError(f"{name}: ngspice exit {p.returncode}; " + "; ".join(bad[:5]) +
                       f" (log {log_path})")
    figs = {}
    for line in text.splitlines():
        m = _LINE.match(line)
        if m:
            figs[m.group(1).lower()] = float(m.group(2))
    # 'rusage all' in a deck's .control makes ngspice print its accepted time points
    pts = [int(x) for x in re.findall(r"Transient timepoints\s*=\s*(\d+)", text)]
    stats = {"seconds": seconds, "points": sum(pts) if pts else None}
    return figs, text, stats


def need(figs, *names):
    """Return the values of NAMES from FIGS, raising when one was not printed."""
    out = []
    for n in names:
        if n.lower() not in figs:
            raise SimError(f"figure {n} was not printed by the simulation")
        out.append(figs[n.lower()])
    return out if len(out) > 1 else out[0]


def emit(name, value, fmt="{:.6g}"):
    """Print one figure for signoff."""
    print(f"{name} = " + fmt.format(value))
    sys.stdout.flush()


def log(msg):
    """A note for the run's log (stderr), never read as a figure."""
    print(msg, file=sys.stderr)
    sys.stderr.flush()


def main(fn):
    """Run a bench's main function; any SimError ends the bench with a non-zero exit."""
    try:
        fn()
    except SimError as e:
        print(f"bench error: {e}", file=sys.stderr)
        sys.exit(1)
