import re
import subprocess


def start(folders, deck, log_name):
    """One single-threaded ngspice batch run in each folder, started and left running."""
    running = []
    for folder in folders:
        log = open(folder / log_name, "w")
        running.append((folder, log, subprocess.Popen(["ngspice", "-b", deck], cwd=folder,
                                                      stdout=log, stderr=subprocess.STDOUT)))
    return running


def finish(running, log_name):
    """Waits for the runs; a non-zero exit or an error line in any log stops the bench."""
    failed = []
    for folder, log, process in running:
        code = process.wait()
        log.close()
        text = (folder / log_name).read_text()
        if code != 0 or re.search(r"^\s*(Error|.*simulation interrupted)", text, re.M | re.I):
            failed.append(str(folder / log_name))
    if failed:
        raise RuntimeError("ngspice failed, see " + ", ".join(failed))


def stop(running):
    """Ends runs that a failure elsewhere has made useless."""
    for _, log, process in running:
        if process.poll() is None:
            process.kill()
            process.wait()
        log.close()


def run_side_by_side(folders, deck, log_name):
    """One single-threaded ngspice batch run in each folder, side by side, waited for."""
    finish(start(folders, deck, log_name), log_name)
