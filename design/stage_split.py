import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from hqmeasure import fourier, waveform
from hqspice import FREQUENCY, WINDOW

LANDING = re.compile(r"^(drive\d+): (\S+) dBm in gives (\S+) dBm out(?:, landing .*)?$")
AMPLITUDE = re.compile(r"^\.param amplitude=(\S+)$", re.MULTILINE)

# Each stage runs from the first node pair to the second. The chain follows SP1's a output,
# SP2a's first output and U1, so the stages add up to the whole compression.
STAGES = [
    ("match", "source", "gate_1"),
    ("SP1", "gate_1", "split_1a"),
    ("IS1", "split_1a", "gate_2a"),
    ("SP2", "gate_2a", "split_2a1"),
    ("IS2", "split_2a1", "gate_u1"),
    ("unit", "gate_u1", "drain_1"),
    ("combiner", "drain_1", "out"),
]
PROBED = ["gate_u1", "gate_u2", "gate_u3", "gate_u4", "split_2a1", "drain_1"]


# LANDING RUN

def landing_run(log_text):
    # The drive bench stops at the run that lands, so its last drive line names it.
    runs = [LANDING.match(line.strip()) for line in log_text.splitlines()]
    runs = [match for match in runs if match]
    if not runs:
        raise ValueError("the drive log names no drive run")
    name, drive, output = runs[-1].groups()
    return name, float(drive), float(output)


def source_amplitude(deck_text):
    found = AMPLITUDE.findall(deck_text)
    if len(found) != 1:
        raise ValueError(f"the drive deck holds {len(found)} amplitude parameters, not one")
    value = float(found[0])
    if not value > 0 or not math.isfinite(value):
        raise ValueError(f"source amplitude {value!r} is not a positive finite value")
    return value


# NODES

def vectors(pair):
    if pair == "out":
        return "v(outp)", "v(outn)"
    return f"v(xdut.{pair}p)", f"v(xdut.{pair}n)"


def stage_compression(small_signal, large_signal, stages=STAGES):
    """Compression of each stage in dB, from node amplitudes at the fundamental.

    small_signal and large_signal map a node pair to its differential amplitude
    in the .ac run and in the transient. A stage's compression is its .ac gain
    less its transient gain, so the stages add up to the whole chain's.
    """
    split = []
    for name, first, second in stages:
        for pair in (first, second):
            for table in (small_signal, large_signal):
                if pair not in table:
                    raise ValueError(f"no amplitude for {pair}")
                if not table[pair] > 0 or not math.isfinite(table[pair]):
                    raise ValueError(f"amplitude of {pair} is {table[pair]!r}, not positive and finite")
        gain_ac = 20 * math.log10(small_signal[second] / small_signal[first])
        gain_tran = 20 * math.log10(large_signal[second] / large_signal[first])
        split.append((name, gain_ac, gain_tran, gain_ac - gain_tran))
    return split


# RUNS

def stage_pairs():
    pairs = []
    for _, first, second in STAGES:
        for pair in (first, second):
            if pair != "source" and pair not in pairs:
                pairs.append(pair)
    for pair in PROBED:
        if pair not in pairs:
            pairs.append(pair)
    return pairs


def start_up_folder(folder):
    # ngspice must read the start-up file that signoff wrote for the run (hsa behaviour among
    # others), or the .ac gain moves by several hundredths of a dB.
    for parent in [folder.resolve(), *folder.resolve().parents]:
        if (parent / "spice" / ".spiceinit").is_file():
            return parent / "spice"
    raise ValueError(f"no spice/.spiceinit above {folder}, so the .ac run would not match the bench")


def small_signal_run(folder):
    # Rerun the bench's own .ac deck, saving the stage nodes in place of the output alone.
    deck = (folder / "ac.sp").read_text()
    saved = [vector for pair in stage_pairs() for vector in vectors(pair)]
    save_block = re.compile(r"^\.save .*?(?=^\.ac )", re.MULTILINE | re.DOTALL)
    if not save_block.search(deck) or "wrdata ac.txt" not in deck:
        raise ValueError(f"{folder / 'ac.sp'} is not the drive bench's .ac deck")
    deck = save_block.sub(".save " + " ".join(saved) + "\n", deck)
    deck = deck.replace("wrdata ac.txt v(outp) v(outn)", "wrdata stages_ac.txt " + " ".join(saved))
    (folder / "stages_ac.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(start_up_folder(folder)))
    result = subprocess.run(["ngspice", "-b", "stages_ac.sp"], cwd=folder, capture_output=True, text=True,
                            env=environment)
    if result.returncode != 0:
        raise ValueError(f"ngspice failed on {folder / 'stages_ac.sp'}")
    table = waveform.read_wrdata(folder / "stages_ac.txt")
    amplitudes = {"source": 1.0}
    for pair in stage_pairs():
        positive, negative = vectors(pair)
        amplitudes[pair] = abs(complex(table[positive][0] - table[negative][0]))

    # The deck includes the working netlist, so a rerun after an edit would split another circuit.
    bench = waveform.read_wrdata(folder / "ac.txt")
    output = abs(complex(bench["v(outp)"][0] - bench["v(outn)"][0]))
    if abs(20 * math.log10(amplitudes["out"] / output)) > 1e-3:
        raise ValueError(f"the .ac rerun in {folder} differs from the bench's own, the netlist has changed since")
    return amplitudes


def harmonic(table, positive, negative, start, order, common):
    if common:
        value = (table[positive] + table[negative]) / 2
    else:
        value = table[positive] - table[negative]
    return abs(fourier.fundamental(table["time"], value, order * FREQUENCY, start, order * WINDOW))


def large_signal_run(folder, name, amplitude):
    table = waveform.read_wrdata(folder / f"{name}.txt")
    start = float(table["time"][-1]) - WINDOW / FREQUENCY
    amplitudes = {"source": 2 * amplitude}
    spectra = {}
    for pair in stage_pairs():
        positive, negative = vectors(pair)
        if positive not in table or negative not in table:
            raise ValueError(f"{name}.txt lacks {positive} or {negative}")
        fundamental = harmonic(table, positive, negative, start, 1, False)
        amplitudes[pair] = fundamental
        spectra[pair] = {
            "dm2": harmonic(table, positive, negative, start, 2, False) / fundamental,
            "cm2": harmonic(table, positive, negative, start, 2, True) / fundamental,
            "dm3": harmonic(table, positive, negative, start, 3, False) / fundamental,
        }
    return amplitudes, spectra


def decibels(ratio):
    return 20 * math.log10(ratio) if ratio > 0 else -math.inf


def main():
    parser = argparse.ArgumentParser(description="per-stage compression of a drive bench run")
    parser.add_argument("folder", type=Path, help="the drive bench's run folder for one corner and supply")
    arguments = parser.parse_args()
    folder = arguments.folder

    name, drive, output = landing_run((folder / "command.log").read_text())
    amplitude = source_amplitude((folder / f"{name}.sp").read_text())
    small_signal = small_signal_run(folder)
    large_signal, spectra = large_signal_run(folder, name, amplitude)

    print(f"{folder}: {name}, {drive:.3f} dBm in, {output:.3f} dBm out")
    print(f"{'stage':<10}{'ac gain dB':>12}{'tran gain dB':>14}{'compression dB':>16}")
    total = 0.0
    for stage, gain_ac, gain_tran, compression in stage_compression(small_signal, large_signal):
        total += compression
        print(f"{stage:<10}{gain_ac:>12.3f}{gain_tran:>14.3f}{compression:>16.3f}")
    print(f"{'total':<10}{'':>26}{total:>16.3f}")

    print(f"{'node':<12}{'peak mV':>10}{'HD2 dm dBc':>12}{'HD2 cm dBc':>12}{'HD3 dm dBc':>12}")
    for pair in PROBED:
        entry = spectra[pair]
        print(f"{pair:<12}{1e3 * large_signal[pair] / 2:>10.1f}{decibels(entry['dm2']):>12.1f}"
              f"{decibels(entry['cm2']):>12.1f}{decibels(entry['dm3']):>12.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, OSError) as error:
        print(f"stage_split: {error}", file=sys.stderr)
        sys.exit(1)
