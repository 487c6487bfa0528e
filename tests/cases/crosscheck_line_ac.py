"""Line overshoot from the AC line transfer.

Reads the line transfer H(f) = VOUT/VIN that crosscheck_line_ac.sp writes
for each load, and predicts the output's response to the line_step bench's
ramp, 0.6 V in 6 us, starting at 5 us. For each load it prints the highest
point above the starting level within 60 us and its time, the level at
60 us, and the settled level H(0) times 0.6 V. At 10 mA the prediction is
compared with line_step's overshoot and overshoot_time_us at tt. At no load
the 0.6 V step drives MP far from its small-signal operating point, so the
prediction holds only for copies of the bench with a smaller step, and the
bench's highest point in its 4 ms window must reach the settled level.

For a causal response the integral of the step response from 0 to t is
S(t) = (2/pi) * integral of Re H(w) (1 - cos w t) / w^2 dw, and the ramp
response is 0.6 V / 6 us * (S(t) - S(t - 6 us)), with S = 0 before the ramp
starts. This is the running mean of the step response done under the
integral, so the kernel falls as 1/w^2 and the top of the sweep leaves no
ringing. Before the loads it checks the transform on a low pass and a high
pass whose ramp responses are known in closed form.

Run it in the folder that holds line_ac_0ma.txt and line_ac_10ma.txt, or
give that folder as the argument.
"""

import sys
from pathlib import Path

import numpy

RAMP_START = 5e-6
RAMP_TIME = 6e-6
RAMP_HEIGHT = 0.6
WINDOW_END = 60e-6
TIME_STEP = 20e-9

# Frequency grid: 1 kHz steps resolve the kernel's ripple out to 55 us
LINEAR_STEP = 1000.0
TOP_FREQUENCY = 20e6

LOADS = [("0 mA", "line_ac_0ma.txt"), ("10 mA", "line_ac_10ma.txt")]


def read_transfer(path):
    """Return frequency and complex H from a wrdata file, or exit."""
    try:
        table = numpy.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        sys.exit(f"crosscheck_line_ac: cannot read {path}: {error}")
    if table.ndim != 2 or table.shape[1] != 3 or table.shape[0] < 100:
        sys.exit(f"crosscheck_line_ac: {path} is not a wrdata file of one complex vector")
    frequency = table[:, 0]
    if not numpy.all(numpy.isfinite(table)) or not numpy.all(numpy.diff(frequency) > 0):
        sys.exit(f"crosscheck_line_ac: {path} holds a bad or unsorted frequency sweep")
    return frequency, table[:, 1] + 1j * table[:, 2]


def integration_grid(frequency):
    """Join the sweep's own points to a linear grid, from 0 Hz."""
    linear = numpy.arange(LINEAR_STEP, TOP_FREQUENCY, LINEAR_STEP)
    grid = numpy.union1d(frequency[frequency <= TOP_FREQUENCY], linear)
    return numpy.concatenate(([0.0], grid))


def ramp_response(frequency, transfer, times):
    """Response to the ramp at times measured from its start."""
    # Interpolate Re H in log frequency, held flat below the sweep
    grid = integration_grid(frequency)
    real_part = numpy.interp(numpy.log(numpy.maximum(grid, frequency[0])),
                             numpy.log(frequency), transfer.real)
    omega = 2 * numpy.pi * grid
    weights = numpy.zeros_like(omega)
    weights[1:] += numpy.diff(omega) / 2
    weights[:-1] += numpy.diff(omega) / 2

    # Integrate the step response from 0 to each time, a block at a time
    starts = numpy.maximum(times - RAMP_TIME, 0.0)
    every_time = numpy.unique(numpy.concatenate((times, starts)))
    integrals = numpy.empty_like(every_time)
    weighted = 2 / numpy.pi * weights[1:] * real_part[1:] / omega[1:] ** 2
    for first in range(0, len(every_time), 64):
        block = every_time[first:first + 64]
        kernel = 1 - numpy.cos(numpy.outer(block, omega[1:]))
        integrals[first:first + 64] = kernel @ weighted + 2 / numpy.pi * weights[0] * real_part[0] * block**2 / 2

    # Take the running mean over the ramp
    difference = (numpy.interp(times, every_time, integrals)
                  - numpy.interp(starts, every_time, integrals))
    return RAMP_HEIGHT / RAMP_TIME * difference


def low_pass_exact(times, tau):
    """Ramp response of 1 / (1 + s tau)."""
    def step_integral(time):
        return time - tau * (1 - numpy.exp(-time / tau))
    return RAMP_HEIGHT / RAMP_TIME * (step_integral(times) - step_integral(numpy.maximum(times - RAMP_TIME, 0.0)))


def high_pass_exact(times, tau):
    """Ramp response of s tau / (1 + s tau)."""
    def step_integral(time):
        return tau * (1 - numpy.exp(-time / tau))
    return RAMP_HEIGHT / RAMP_TIME * (step_integral(times) - step_integral(numpy.maximum(times - RAMP_TIME, 0.0)))


def peak(times, response):
    """Highest point above the start and its bench time in us."""
    index = int(numpy.argmax(response))
    return response[index] * 1000, (RAMP_START + times[index]) * 1e6


def self_check(frequency, times):
    """Compare the transform with two closed-form ramp responses."""
    s = 2j * numpy.pi * frequency
    for name, tau, transfer, exact in [
            ("low pass, tau 20 us", 20e-6, 1 / (1 + s * 20e-6), low_pass_exact),
            ("high pass, tau 2 us", 2e-6, s * 2e-6 / (1 + s * 2e-6), high_pass_exact)]:
        predicted = ramp_response(frequency, transfer, times)
        expected = exact(times, tau)
        predicted_mv, predicted_us = peak(times, predicted)
        expected_mv, expected_us = peak(times, expected)
        worst = numpy.max(numpy.abs(predicted - expected)) * 1000
        print(f"self-check {name}: peak {predicted_mv:.3f} mV at {predicted_us:.2f} us, "
              f"exact {expected_mv:.3f} mV at {expected_us:.2f} us, "
              f"worst error {worst:.4f} mV", flush=True)


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(".")
    times = numpy.arange(0.0, WINDOW_END - RAMP_START + TIME_STEP / 2, TIME_STEP)

    # Read every load first, so a bad file stops the run early
    transfers = [(load, *read_transfer(folder / name)) for load, name in LOADS]

    # Check the transform on the first sweep's frequencies
    self_check(transfers[0][1], times)

    # Predict each load within 60 us, and give its settled level
    for load, frequency, transfer in transfers:
        response = ramp_response(frequency, transfer, times)
        overshoot_mv, overshoot_us = peak(times, response)
        print(f"{load}: H(0) {transfer[0].real:.4g}, predicted overshoot "
              f"{overshoot_mv:.3f} mV at {overshoot_us:.2f} us, "
              f"{response[-1] * 1000:.3f} mV at 60 us, settled level "
              f"{transfer[0].real * RAMP_HEIGHT * 1000:.3f} mV", flush=True)

if __name__ == "__main__":
    main()
