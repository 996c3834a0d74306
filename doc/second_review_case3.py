"""Largest integrator output, in units of delta, with an OTA offset near full scale (second review, case 3)."""
import numpy as np

LINEAR, EXPONENTIAL, K, LEVELS = 246, 10, 1.0, 8


def largest_output(x, offset, chopped):
    u, largest = 0.0, 0.0
    for n in range(LINEAR + EXPONENTIAL):
        exponential = n >= LINEAR
        sign = (-1) ** n if chopped else 1
        y = u + x
        d = max(-LEVELS, min(LEVELS, round(y)))
        gain = 1 + K if exponential else 1
        u = u + x - d + (K * (y - d) if exponential else 0.0) + gain * offset * sign
        largest = max(largest, abs(u))
    return largest


def worst(inputs, offset, chopped):
    return max((largest_output(x, offset, chopped), x) for x in inputs)


if __name__ == "__main__":
    offset = 0.08
    near_full_scale = np.linspace(7.0, 7.5, 501)
    for chopped in (False, True):
        size, x = worst(near_full_scale, offset, chopped)
        print(f"full scale 7.5 delta, offset {offset} delta, chopped {chopped}: largest |U| {size:.2f} delta at X = {x:.3f} delta")
    size, _ = worst(np.linspace(-7.0, 7.0, 2001), offset, False)
    print(f"full scale 7.0 delta, offset {offset} delta, unchopped: largest |U| {size:.2f} delta")
