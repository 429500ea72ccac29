import math

import numpy as np

# compression tones of a tanh channel, as the search of a bench leaves them, with its small-signal
# gain at CF: one tone well below the 1 dB point, one just below it and one above it
SCALE = 42e-3
TONE_HZ = 1.9e3


def tanh_compression_point():
    low, high = 0.1, 2.0
    for _ in range(60):
        middle = 0.5 * (low + high)
        if 20 * math.log10(math.tanh(middle) / middle) > -1:
            low = middle
        else:
            high = middle
    return low


COMPRESSION = SCALE * tanh_compression_point()


def write_compression(folder, amplitudes=(2e-3, 24e-3, 28e-3), frequencies=None):
    time = np.arange(0, 3e-3 + 1e-9, 2e-6)
    for index, amplitude in enumerate(amplitudes):
        phase = 2 * np.pi * (frequencies[index] if frequencies else TONE_HZ) * time
        output = 1e-7 * SCALE * math.tanh(amplitude / SCALE) * np.sin(phase - 0.7)
        np.savetxt(folder / f"tone{index}.dat", np.column_stack([time, amplitude * np.sin(phase), output]))
    (folder / "reference.dat").write_text(f"{TONE_HZ} {1e-7:.6e}\n")


def write_drive(folder, amplitude, stop=6e-3, start=0.0):
    time = np.arange(0, stop + 1e-9, 2e-6)
    drive = amplitude * np.sin(2 * np.pi * TONE_HZ * (time - start)) * (time >= start)
    np.savetxt(folder / "drive.dat", np.column_stack([time, drive]))


def write_tone_records(folder, below_db=20.0, stop=6e-3, start=0.0):
    write_compression(folder)
    write_drive(folder, COMPRESSION * 10 ** (-below_db / 20), stop, start)
