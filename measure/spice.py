import os
import re
import resource
import subprocess
import sys
import time

from . import netlist
from .waves import WaveError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)(\s+(at|from|to)\s*=.*)?\s*$")


def spiceinit(folder):
    """ngspice start-up file of a run folder: one thread and the kit's compiled models."""
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {os.path.join(models, name)}" for name in OSDI]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run(folder, deck_name, deck_text, timeout):
    """Run one ngspice deck in folder; returns the log text, raising on any failure."""
    return finish(start(folder, deck_name, deck_text), timeout)


def run_converter(folder, deck_name, deck_text, timeout):
    """Run one converter deck, made once more after a 'timestep too small' stop."""
    return run_all([(folder, deck_name, deck_text)], timeout)[0]


def check(text, returncode, path, log_path):
    if returncode != 0:
        raise WaveError(f"ngspice exited {returncode} on {path}; see {log_path}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "failed!" in lowered or "simulation(s) aborted" in lowered:
            raise WaveError(f"{path}: {line.strip()}")


def figures(text):
    """name = number lines of a log, as {name: float}."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


SOLVER_SHUNT = re.compile(r"^(rsolver\S*\s+xdut\.xsampler\.)(x(?:boot|bot)[pn])_(\S+)(\s.*)$")


def converter_fixture(path="benches/converter.inc", schematic_core=False):
    """Lines of the whole-converter fixture, with $ROOT filled in.

    The fixture names the sampler's inner nodes as the extracted core flattens
    them (xbotp_son_mid); with schematic_core they take the hierarchical names
    of the schematic core (xbotp.son_mid).
    """
    with open(os.path.join(ROOT, path)) as handle:
        lines = handle.read().replace("$ROOT", ROOT).splitlines()
    if schematic_core:
        lines = [SOLVER_SHUNT.sub(r"\1\2.\3\4", line) for line in lines]
    return lines


def solver_nodes(lines):
    """Nodes that the fixture's solver shunts connect to, other than ground."""
    return [line.split()[1] for line in lines if line.lower().startswith("rsolver")]


def check_solver_shunts(fixture, devices):
    """Fail when a solver shunt of the fixture lands on a node that no device touches."""
    stray = netlist.untouched(solver_nodes(fixture), devices)
    if stray:
        raise WaveError("solver shunts on nodes that no device touches: " + " ".join(stray))


def start(folder, deck_name, deck_text):
    """Start one ngspice run in its own folder; finish() collects it."""
    os.makedirs(folder, exist_ok=True)
    spiceinit(folder)
    path = os.path.join(folder, deck_name)
    with open(path, "w") as handle:
        handle.write(deck_text)
    log_path = path.rsplit(".", 1)[0] + ".log"
    log = open(log_path, "w")
    process = subprocess.Popen(["ngspice", "-b", path], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT)
    return process, log, path, log_path


def finish(started, timeout):
    process, log, path, log_path = started
    try:
        process.wait(timeout=timeout)
    except subprocess.TimeoutExpired as error:
        process.kill()
        raise WaveError(f"ngspice ran over {timeout} s on {path}") from error
    finally:
        log.close()
    with open(log_path) as handle:
        text = handle.read()
    check(text, process.returncode, path, log_path)
    return text


# A converter run stops now and then with 'timestep too small' where the
# enable delay's Schmitt trigger regenerates. Such a run is made once more
# with a tighter charge tolerance, which ran every stopped deck through.
STOP = "timestep too small"
RETRY_OPTIONS = ".options chgtol=1e-16"
POLL_SECONDS = 1.0


def with_options(deck_text, options):
    """The deck with an options line placed before its control section."""
    lines = deck_text.splitlines()
    for index, line in enumerate(lines):
        if line.strip().lower() == ".control":
            return "\n".join(lines[:index] + [options] + lines[index:]) + "\n"
    raise WaveError("deck without a .control section")


def stopped_at(log_path):
    """The time of a 'timestep too small' stop in a log, or None."""
    with open(log_path) as handle:
        for line in handle:
            if STOP in line.lower():
                match = re.search(r"time\s*=\s*([-+0-9.eE]+)", line)
                return float(match.group(1)) if match else float("nan")
    return None


def run_all(jobs, timeout, parallel=None):
    """Run (folder, deck name, deck text) jobs side by side, at most `parallel` at a time.

    Returns the logs in the order of the jobs. A run that stops with 'timestep
    too small' is made once more at once in the same folder, with
    RETRY_OPTIONS, and says so on stdout; its deck and log are kept as
    *.stopped.sp and *.stopped.log. Any other failure, a second stop or
    a run past `timeout` seconds raises and stops the partners.
    """
    jobs = list(jobs)
    width = parallel or len(jobs) or 1
    logs = [None] * len(jobs)
    waiting = [(index, job, True) for index, job in enumerate(jobs)]
    running = {}
    try:
        while waiting or running:
            while waiting and len(running) < width:
                index, job, may_retry = waiting.pop(0)
                running[index] = (start(*job), job, may_retry, time.monotonic() + timeout)
            ended = [index for index, (run, _job, _retry, deadline) in running.items()
                     if run[0].poll() is not None or time.monotonic() > deadline]
            if not ended:
                time.sleep(POLL_SECONDS)
                continue
            for index in ended:
                run, job, may_retry, deadline = running.pop(index)
                try:
                    logs[index] = finish(run, max(0.0, deadline - time.monotonic()))
                except WaveError:
                    when = stopped_at(run[3])
                    if not may_retry or when is None:
                        raise
                    print(f"{run[2]}: {STOP} at {when:.6g} s, made again with {RETRY_OPTIONS}")
                    for path in run[2:]:
                        stem, suffix = os.path.splitext(path)
                        os.replace(path, stem + ".stopped" + suffix)
                    folder, deck_name, deck_text = job
                    waiting.insert(0, (index, (folder, deck_name, with_options(deck_text, RETRY_OPTIONS)), False))
    finally:
        for process, log, _path, _log_path in (entry[0] for entry in running.values()):
            if process.poll() is None:
                process.kill()
                process.wait()
            log.close()
    return logs


def simulator_minutes():
    """CPU minutes taken so far by the finished ngspice runs of this process."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def bench_main(main, name, errors=()):
    """Exit with main()'s status, or 1 with a one-line message on a failed run.

    Either way the bench says how much CPU its simulations took.
    """
    try:
        status = main()
    except (KeyError, OSError, WaveError, *errors) as problem:
        print(f"{name}: {problem}", file=sys.stderr)
        status = 1
    print(f"simulator CPU: {simulator_minutes():.2f} min")
    sys.exit(status)
