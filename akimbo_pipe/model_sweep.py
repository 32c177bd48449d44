"""The behavioural model's SNDR and SFDR against input frequency, calibrated once at the corner."""

import sys

import numpy as np

from . import model_bench, ngspice
from .spectrum import analyse

SAMPLES = 4096
# prime, so each record puts every sample at a phase of its own; 2039 is the last prime below Nyquist
CYCLES = [17, 101, 307, 601, 907, 1201, 1511, 1801, 1949, 2039]
# each record starts with the end of its own period, so that the op-amps' memory of the previous
# record has died out before the first counted sample
LEAD_SAMPLES = 16
SAMPLE_RATE_MHZ = 1e3 / model_bench.PERIOD_NS


def is_prime(number):
    return number > 1 and all(number % divisor for divisor in range(2, int(number ** 0.5) + 1))


def stimulus(amplitude):
    """Every record with its lead-in, one after the other."""
    records = []
    for cycles in CYCLES:
        n = np.arange(-LEAD_SAMPLES, SAMPLES)
        records.append(amplitude * np.sin(2 * np.pi * cycles * n / SAMPLES + model_bench.PHASE_RAD))
    return np.concatenate(records)


def sweep(env):
    if not all(is_prime(cycles) and cycles < SAMPLES / 2 for cycles in CYCLES):
        raise ValueError(f"cycle counts {CYCLES} are not all primes below {SAMPLES // 2}")
    folder = env["dir"]
    parameters = model_bench.characterise(env)
    path = folder / "model_parameters.txt"
    model_bench.write_parameters(parameters, path)

    # calibration
    binary = model_bench.build(folder)
    log = folder / "calibration.log"
    values = model_bench.simulate(binary, path, log, "+mode=calibration")
    model_bench.check_calibration(values, log)
    w1 = values["w1_stored"]

    # every record in one run, with the calibrated weight held
    amplitude = model_bench.VREF * 10 ** (model_bench.AMPLITUDE_DBFS / 20)
    volts = stimulus(amplitude)
    instants = np.arange(volts.size) * model_bench.PERIOD_NS
    codes = model_bench.model_codes(parameters, instants, volts, w1, folder)

    rows = []
    for index, cycles in enumerate(CYCLES):
        start = index * (SAMPLES + LEAD_SAMPLES) + LEAD_SAMPLES
        spectrum = analyse(codes[start:start + SAMPLES], cycles)
        rows.append((cycles, cycles / SAMPLES * SAMPLE_RATE_MHZ, spectrum.sndr_db, spectrum.sfdr_db,
                     spectrum.spur_bin))
    with open(folder / "model_sweep.csv", "w") as table:
        table.write(f"# written by the model sweep, corner {env['corner']}, w1 {w1:.2f}\n")
        table.write("cycles,input_mhz,sndr_db,sfdr_db,spur_bin\n")
        for row in rows:
            table.write("{},{:.5f},{:.3f},{:.3f},{}\n".format(*row))

    print(f"w1_stored = {w1:.2f}")
    for cycles, input_mhz, sndr_db, sfdr_db, spur_bin in rows:
        print(f"sndr_db_{cycles} = {sndr_db:.3f}")
        print(f"sfdr_db_{cycles} = {sfdr_db:.3f}")
    print(f"sndr_db_min = {min(row[2] for row in rows):.3f}")
    print(f"sfdr_db_min = {min(row[3] for row in rows):.3f}")


if __name__ == "__main__":
    sys.exit(ngspice.run_bench("model_sweep", sweep))
