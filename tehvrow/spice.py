import os
import queue
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

KIT = "ihp-sg13g2"

# kit libraries and their corner sections, as signoff's simulations load them
PROCESS_SECTIONS = {
    "tt": {"mos": "mos_tt", "dio": "dio_tt"},
    "ss": {"mos": "mos_ss", "dio": "dio_ss"},
    "ff": {"mos": "mos_ff", "dio": "dio_ff"},
    # the kit's skewed sections: slow NMOS and fast PMOS, and the converse; its diodes have no such section
    "sf": {"mos": "mos_sf", "dio": "dio_tt"},
    "fs": {"mos": "mos_fs", "dio": "dio_tt"},
}


class SpiceError(RuntimeError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError(f"PDK_ROOT is not set; it must name the folder that holds {KIT}")
    kit = Path(root) / KIT
    if not kit.is_dir():
        raise SpiceError(f"no {KIT} under PDK_ROOT={root}")
    return kit


def environment():
    kit_root()
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    return dict(os.environ, PDK=KIT)


def header(process, vdd, temperature):
    """Model and corner lines of one corner."""
    if process not in PROCESS_SECTIONS:
        raise SpiceError(f"no model section for process {process!r}; known: {', '.join(PROCESS_SECTIONS)}")
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    sections = PROCESS_SECTIONS[process]
    lines = [
        f".lib {models / 'cornerMOSlv.lib'} {sections['mos']}",
        f".lib {models / 'cornerMOShv.lib'} {sections['mos']}",
        f".lib {models / 'cornerRES.lib'} res_typ",
        f".lib {models / 'cornerCAP.lib'} cap_typ",
        f".lib {models / 'cornerHBT.lib'} hbt_typ",
        f".lib {models / 'cornerDIO.lib'} {sections['dio']}",
        f".include {models / 'sg13g2_bondpad.lib'}",
        f".temp {temperature:g}",
        f".param vdd={vdd:g}",
    ]
    return "\n".join(lines) + "\n"


def prepare(folder):
    """A working folder with the kit's .spiceinit, which ngspice reads only from there."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    return folder


def measure_error(line):
    lowered = line.lower()
    return lowered.startswith("error: measure") or "no such variable" in lowered


def run(deck, folder, env=None, measures_checked=False):
    """Run one deck in batch mode in its folder; return (log, CPU seconds of the process).

    With measures_checked, a measurement that did not trigger is left to the caller, which must
    find every value it expects in the log.
    """
    folder = Path(folder)
    env = env or environment()
    log_path = folder / (Path(deck).stem + ".out")
    with open(log_path, "w") as log:
        try:
            process = subprocess.Popen(["ngspice", "-b", Path(deck).name], cwd=folder, env=env,
                                       stdout=log, stderr=subprocess.STDOUT)
        except OSError as error:
            raise SpiceError(f"cannot start ngspice: {error.strerror}") from None
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    text = log_path.read_text(errors="replace")

    # ngspice -b carries on after a failed analysis or a bad line and still exits 0
    errors = [line.strip() for line in text.splitlines()
              if line.lower().startswith(("error", "fatal")) or "simulation interrupted" in line.lower()]
    if measures_checked:
        errors = [line for line in errors if not measure_error(line)]
    if process.returncode != 0 or errors:
        first = errors[0] if errors else f"exit code {process.returncode}"
        raise SpiceError(f"ngspice failed on {folder / Path(deck).name}: {first}")
    return text, cpu


def run_pool(items, workers, work, task, folders=None):
    """task(item, folder, environment) of every item on a pool of workers, the results in item order; the first
    failure in item order stops all. Each worker has its own run folder under work, or, given folders, each item
    has its own, where its files stay for the caller to read."""
    env = environment()
    shared = queue.Queue()
    if folders is None:
        for index in range(workers):
            shared.put(prepare(Path(work) / f"worker_{index}"))
    else:
        folders = [prepare(folder) for folder in folders]

    def one(index):
        if folders is not None:
            return task(items[index], folders[index], env)
        folder = shared.get()
        try:
            return task(items[index], folder, env)
        finally:
            shared.put(folder)

    pool = ThreadPoolExecutor(max_workers=workers)
    futures = [pool.submit(one, index) for index in range(len(items))]
    results = []
    try:
        for future in futures:
            results.append(future.result())
    except BaseException:
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    pool.shutdown(wait=True)
    return results
