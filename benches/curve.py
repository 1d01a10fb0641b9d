import cmath
import csv
import math
import resource
import sys

import numpy

import hqspice
from hqmeasure import fourier
from model import chain, envelope, fits

FIRST_DBM = -25.0
STEP_DB = 1.0
FINE_STEP_DB = 0.25
LAST_COMPRESSION_DB = 3.0
MOST_LEVELS = 40
COMPRESSION_DB = 1.0

CURVE_NAME = "curve.csv"
LAWS_NAME = "laws.csv"
CURVE_COLUMNS = ("pin_dbm", "run", "transistors_pout_dbm", "transistors_gain_db", "transistors_compression_db",
                 "transistors_phase_deg", "transistors_pae_pct", "model_pout_dbm", "model_gain_db",
                 "model_phase_deg")
LAW_FIELDS = ("saturation", "smoothness", "expansion", "phase_alpha", "phase_beta", "phase_order")


# TRANSISTORS

def measure_level(settings, fixture, name, pin_dbm):
    table = hqspice.transient(settings, fixture, name, pin_dbm, hqspice.CYCLES)
    start = hqspice.window_start(table, name, hqspice.CYCLES, hqspice.WINDOW)
    difference = table["v(outp)"] - table["v(outn)"]
    output = fourier.fundamental(table["time"], difference, hqspice.FREQUENCY, start, hqspice.WINDOW)
    pout_dbm = float(fourier.power_dbm(output, hqspice.LOAD_OHMS))
    pdc_mw = hqspice.supply_milliwatts(settings, table, start, hqspice.WINDOW)
    if not math.isfinite(pout_dbm) or not math.isfinite(pdc_mw):
        raise hqspice.BenchError(f"{name}: output {pout_dbm!r} dBm or supply {pdc_mw!r} mW is not finite")
    return {"run": name, "pin_dbm": pin_dbm, "output": output, "pout_dbm": pout_dbm, "pdc_mw": pdc_mw}


def compression_db(gain_ss_db, pin_dbm, pout_dbm):
    return gain_ss_db - (numpy.asarray(pout_dbm, dtype=float) - numpy.asarray(pin_dbm, dtype=float))


def first_crossing(pin_dbm, compression, level_db=COMPRESSION_DB):
    """Index of the first level whose compression reaches level_db, past a level below it."""
    reached = numpy.nonzero(numpy.asarray(compression) >= level_db)[0]
    if reached.size == 0:
        raise ValueError(f"compression never reaches {level_db:g} dB: at most {numpy.max(compression):.3f} dB "
                         f"up to {pin_dbm[-1]:.2f} dBm in")
    if reached[0] == 0:
        raise ValueError(f"compression is already {compression[0]:.3f} dB at the first level, "
                         f"{pin_dbm[0]:.2f} dBm in")
    return int(reached[0])


def op1db(pin_dbm, pout_dbm, gain_ss_db, level_db=COMPRESSION_DB):
    """Input and output dBm where the gain falls level_db below gain_ss_db, interpolated in dB."""
    pin_dbm = numpy.asarray(pin_dbm, dtype=float)
    pout_dbm = numpy.asarray(pout_dbm, dtype=float)
    if pin_dbm.ndim != 1 or pin_dbm.shape != pout_dbm.shape or pin_dbm.size < 2:
        raise ValueError(f"{pin_dbm.size} inputs and {pout_dbm.size} outputs: two or more pairs are needed")
    if not numpy.all(numpy.isfinite(pin_dbm)) or not numpy.all(numpy.isfinite(pout_dbm)):
        raise ValueError("the curve holds NaN or infinite values")
    if not math.isfinite(gain_ss_db):
        raise ValueError(f"small-signal gain {gain_ss_db!r} dB is not finite")
    if numpy.any(numpy.diff(pin_dbm) <= 0):
        raise ValueError("input levels are not strictly ascending")

    compression = compression_db(gain_ss_db, pin_dbm, pout_dbm)
    index = first_crossing(pin_dbm, compression, level_db)
    below, above = compression[index - 1], compression[index]
    fraction = (level_db - below) / (above - below)
    pin_1db = pin_dbm[index - 1] + fraction * (pin_dbm[index] - pin_dbm[index - 1])
    return float(pin_1db), float(pin_1db + gain_ss_db - level_db)


def transistor_sweep(settings, fixture, gain_ss_db, jobs):
    runs = []
    largest_db = -math.inf
    while largest_db < LAST_COMPRESSION_DB:
        if len(runs) >= MOST_LEVELS:
            raise hqspice.BenchError(f"no compression of {LAST_COMPRESSION_DB:g} dB in {MOST_LEVELS} levels "
                                   f"up to {runs[-1]['pin_dbm']:.2f} dBm in")
        tasks = [(settings, fixture, f"curve_{index + 1:02d}", FIRST_DBM + STEP_DB * index)
                 for index in range(len(runs), len(runs) + jobs)]
        runs += fits.run_parallel(measure_level, tasks, jobs)
        largest_db = max(compression_db(gain_ss_db, run["pin_dbm"], run["pout_dbm"]) for run in runs)

    # Finer steps inside the 1 dB step where the compression first reaches 1 dB
    pin = numpy.array([run["pin_dbm"] for run in runs])
    index = first_crossing(pin, compression_db(gain_ss_db, pin, [run["pout_dbm"] for run in runs]))
    count = round(STEP_DB / FINE_STEP_DB)
    tasks = [(settings, fixture, f"curve_{len(runs) + step:02d}", pin[index - 1] + FINE_STEP_DB * step)
             for step in range(1, count)]
    runs += fits.run_parallel(measure_level, tasks, jobs)
    return sorted(runs, key=lambda run: run["pin_dbm"])


def phases_deg(outputs):
    # Every run starts its source at the same phase, so the output phase against the smallest level's
    # is the AM-PM of the whole chain.
    reference = outputs[0]
    return numpy.array([math.degrees(cmath.phase(output / reference)) for output in outputs])


# MODEL

def largest_difference(pin_dbm, reference, other, pin_limit_dbm):
    """Signed difference other - reference with the largest size, over inputs up to pin_limit_dbm."""
    pin_dbm = numpy.asarray(pin_dbm, dtype=float)
    difference = numpy.asarray(other, dtype=float) - numpy.asarray(reference, dtype=float)
    if pin_dbm.shape != difference.shape:
        raise ValueError(f"{pin_dbm.size} inputs and {difference.size} differences do not pair up")
    inside = pin_dbm <= pin_limit_dbm
    if not numpy.any(inside):
        raise ValueError(f"no input level at or below {pin_limit_dbm:.3f} dBm")
    if not numpy.all(numpy.isfinite(difference[inside])):
        raise ValueError("the curves hold NaN or infinite values")
    index = numpy.flatnonzero(inside)[numpy.argmax(numpy.abs(difference[inside]))]
    return float(difference[index]), float(pin_dbm[index])


def model_curve(built, fitted, pin_dbm):
    cascade = fits.cascade(built.stage_transfers(), fitted)
    pout_dbm, gain_db, phase_deg = (numpy.asarray(values, dtype=float)
                                    for values in envelope.curve(cascade, numpy.asarray(pin_dbm)))
    pin_1db, pout_1db = envelope.op1db(cascade)
    return pout_dbm, gain_db, phase_deg, float(pin_1db), float(pout_1db)


# TABLES

def write_curve(path, runs, transistors, model):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(CURVE_COLUMNS)
        for index, run in enumerate(runs):
            row = [f"{run['pin_dbm']:.4f}", run["run"]]
            row += [f"{values[index]:.6g}" for values in transistors]
            row += [f"{values[index]:.6g}" for values in model] if model else ["", "", ""]
            writer.writerow(row)


def write_laws(path, fitted):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("stage", *LAW_FIELDS, "input_1db"))
        for stage, result in fitted.items():
            writer.writerow([stage, *(f"{getattr(result.law, name):.9g}" for name in LAW_FIELDS),
                             f"{result.input_1db:.9g}"])


# MAIN

def run():
    sys.stdout.reconfigure(line_buffering=True)
    settings = hqspice.read_environment()
    fixture, _ = hqspice.read_fixture()
    jobs = fits.parallel_runs()
    work = settings["work"]
    print(f"corner {settings['SIGNOFF_CORNER']} at {settings['SIGNOFF_TEMP']} C and {settings['vdd']:g} V, "
          f"{jobs} runs at a time")

    # TRANSISTOR CURVE
    gain_ss_db = hqspice.small_signal_gain(settings, fixture)
    runs = transistor_sweep(settings, fixture, gain_ss_db, jobs)
    pin = numpy.array([run["pin_dbm"] for run in runs])
    pout = numpy.array([run["pout_dbm"] for run in runs])
    gain = pout - pin
    compression = compression_db(gain_ss_db, pin, pout)
    phase = phases_deg([run["output"] for run in runs])
    pae = numpy.array([hqspice.added_efficiency_pct(run["pout_dbm"], run["pin_dbm"], run["pdc_mw"]) for run in runs])

    print("transistors, drive sweep: run, input dBm, output dBm, gain dB, compression dB, "
          f"phase deg against {pin[0]:.2f} dBm in, PAE %")
    for index, run in enumerate(runs):
        print(f"  {run['run']}  {pin[index]:8.3f}  {pout[index]:8.3f}  {gain[index]:7.3f}  "
              f"{compression[index]:7.3f}  {phase[index]:+7.3f}  {pae[index]:6.2f}")
    pin_1db, pout_1db = op1db(pin, pout, gain_ss_db)
    print(f"transistors_gain_ss_db = {gain_ss_db:.4f}")
    print(f"transistors_ip1db_dbm = {pin_1db:.4f}")
    print(f"transistors_op1db_dbm = {pout_1db:.4f}")
    transistors = (pout, gain, compression, phase, pae)
    curve_path = work / CURVE_NAME
    write_curve(curve_path, runs, transistors, None)

    # FIT RUNS
    table = fits.sweep(settings, jobs=jobs)
    print(f"transistors, fit runs, written to {fits.write_table(table, work)}: "
          "stage, input amplitude V, normalised gain dB, phase deg")
    for stage in fits.STAGES:
        for amplitude, value in zip(*table[stage]):
            print(f"  {stage:10s}  {amplitude:9.5f}  {20 * math.log10(abs(value)):+8.4f}  "
                  f"{math.degrees(cmath.phase(value)):+8.3f}")

    # MODEL
    fitted = fits.fit_laws(table)
    for stage in fits.STAGES:
        print(fitted[stage].describe(stage))
    write_laws(work / LAWS_NAME, fitted)
    built = chain.build(settings)
    model_pout, model_gain, model_phase, model_pin_1db, model_pout_1db = model_curve(built, fitted, pin)
    # The model gives its phase against small signal, so it moves to the transistors' reference.
    model_phase = model_phase - model_phase[0]
    model = (model_pout, model_gain, model_phase)
    model_compression = built.gain_db - model_gain
    print("model, curve at the same inputs: input dBm, output dBm, gain dB, compression dB, "
          f"phase deg against {pin[0]:.2f} dBm in")
    for index in range(pin.size):
        print(f"  {pin[index]:8.3f}  {model_pout[index]:8.3f}  {model_gain[index]:7.3f}  "
              f"{model_compression[index]:7.3f}  {model_phase[index]:+7.3f}")
    output_difference, output_at = largest_difference(pin, pout, model_pout, pin_1db)
    compression_difference, compression_at = largest_difference(pin, compression, model_compression, pin_1db)
    print(f"model_gain_ss_db = {built.gain_db:.4f}")
    print(f"model_ip1db_dbm = {model_pin_1db:.4f}")
    print(f"model_op1db_dbm = {model_pout_1db:.4f}")
    print(f"model_output_difference_db = {output_difference:.4f}")
    print(f"model_compression_difference_db = {compression_difference:.4f}")
    print(f"model against transistors up to the transistors' 1 dB point: the output differs most at "
          f"{output_at:.2f} dBm in, the compression at {compression_at:.2f} dBm in")

    write_curve(curve_path, runs, transistors, model)
    print(f"curve: written to {curve_path}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"curve: child processes used {used.ru_utime + used.ru_stime:.1f} s of CPU")
    return 0


if __name__ == "__main__":
    sys.exit(hqspice.run_bench("curve", run))
