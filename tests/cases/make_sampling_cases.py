# writes the sampling_*.txt cases: a coherent held record with a third harmonic at -60 dBc, and
# three damaged copies of it
import numpy as np

n = np.arange(100)
times = 350.9e-9 + 100e-9 * n
held = -0.6 * np.sin(2 * np.pi * 49 * n / 100) + 0.6e-3 * np.sin(2 * np.pi * 3 * 49 * n / 100)
lines = ["time held"] + [f"{time:.6e} {value:.6e}" for time, value in zip(times, held)]


def write(name, rows):
    with open(f"tests/cases/{name}", "w") as out:
        out.write("\n".join(rows) + "\n")


write("sampling_good.txt", lines)
write("sampling_short.txt", lines[:60])
garbled = list(lines)
garbled[40] = garbled[40].split()[0] + " 1.2.3e-1"
write("sampling_garbled.txt", garbled)
uneven = list(lines)
time, value = uneven[20].split()
uneven[20] = f"{float(time) + 5e-9:.6e} {value}"
write("sampling_uneven.txt", uneven)
