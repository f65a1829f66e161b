import re
import subprocess


def run_side_by_side(folders, deck, log_name):
    """One single-threaded ngspice batch run in each folder, side by side; a non-zero exit or an
    error line in any log stops the bench."""
    running = []
    for folder in folders:
        log = open(folder / log_name, "w")
        running.append((folder, log, subprocess.Popen(["ngspice", "-b", deck], cwd=folder,
                                                      stdout=log, stderr=subprocess.STDOUT)))
    failed = []
    for folder, log, process in running:
        code = process.wait()
        log.close()
        text = (folder / log_name).read_text()
        if code != 0 or re.search(r"^\s*(Error|.*simulation interrupted)", text, re.M | re.I):
            failed.append(str(folder / log_name))
    if failed:
        raise RuntimeError("ngspice failed, see " + ", ".join(failed))
