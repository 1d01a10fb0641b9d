import os
import re
from pathlib import Path

from .deck import AC_ANALYSIS, AC_SOURCES, ENABLE_PORTS, analysis_lines, save_deck, sine_sources, tran_analysis
from .environment import BenchError
from .levels import source_amplitude, transducer_gain_db
from .ngspice import simulate

FIXTURE = Path(os.path.abspath(__file__)).parent.parent / "benches" / "fixture.spice"
INCLUDE = re.compile(r'^(\s*\.inc(?:lude)?\s+)(["\']?)([^"\'\s]+)\2(.*)$', re.IGNORECASE)


def read_fixture(path=FIXTURE):
    # Make the fixture's relative includes absolute, since the decks run in
    # the work folder and not in benches/.
    lines = []
    included = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            prefix, _, target, rest = match.groups()
            target = Path(os.path.abspath(path.parent / target))
            if not target.is_file():
                raise BenchError(f"{path} includes {target}, which is not a file")
            included.append(target)
            line = f'{prefix}"{target}"{rest}'
        lines.append(line)
    return "\n".join(lines), included


# ENABLES

def level_lines(level):
    """The fixture's enables at one level of the power ladder, set after the fixture."""
    if level is None:
        return []
    if level not in (0, 1, 2, 3):
        raise BenchError(f"level {level!r} is not one of the power ladder's levels 0 to 3")
    return ["", "* LEVEL", f".param level={level}"]


def replace_enables(fixture, lines):
    """The fixture with its enable sources and level parameter replaced by lines."""
    kept = []
    found = []
    for line in fixture.splitlines():
        words = line.split()
        if words and words[0].lower() == ".param" and "".join(words[1:]).lower().startswith("level="):
            found.append("level")
            continue
        if words and words[0].lower() in (f"e{port}" for port in ENABLE_PORTS):
            found.append(words[0].lower()[1:])
            continue
        if words and words[0].lower() in (f"r{port}" for port in ENABLE_PORTS):
            continue
        kept.append(line)
    missing = [port for port in ("level", *ENABLE_PORTS) if port not in found]
    if missing or len(found) != len(ENABLE_PORTS) + 1:
        raise BenchError(f"the fixture's enables do not match hqspice.ENABLES (missing {', '.join(missing) or 'none'}, "
                         f"found {', '.join(found) or 'none'})")
    return "\n".join(kept + ["", *lines])


# DECKS

def fixture_lines(settings, fixture, name, sources, level=None):
    """Deck lines of the whole circuit in its fixture up to its source, without load or analysis."""
    return [
        f"* horizon_quad, {name}",
        f'.include "{settings["SIGNOFF_HEADER"]}"',
        f'.include "{settings["SIGNOFF_NETLIST"]}"',
        "",
        fixture,
        *level_lines(level),
        "",
        "* SUPPLY AND BIAS",
        "vsupply supply 0 dc {vdd}",
        "iiref iref 0 dc 50u",
        "",
        "* SOURCE",
        *sources,
        "rp sp inp 25",
        "rn sn inn 25",
    ]


def write_deck(settings, fixture, name, sources, analysis, saved, level=None):
    lines = [
        *fixture_lines(settings, fixture, name, sources, level),
        "",
        "* LOAD",
        "rlp outp 0 25",
        "rln outn 0 25",
        "",
        *analysis_lines(name, analysis, saved),
    ]
    return save_deck(settings, name, lines)


# RUNS

def small_signal_gain(settings, fixture, level=None, name="ac"):
    saved = ["v(outp)", "v(outn)"]
    deck = write_deck(settings, fixture, name, AC_SOURCES, AC_ANALYSIS, saved, level)
    table = simulate(settings, deck, "frequency", saved)
    return transducer_gain_db(complex(table["v(outp)"][0] - table["v(outn)"][0]))


def transient(settings, fixture, name, pin_dbm, cycles, extra_nodes=(), level=None):
    saved = ["v(outp)", "v(outn)", "i(vsupply)"] + [f"v({node})" for node in extra_nodes]
    deck = write_deck(settings, fixture, name, sine_sources(source_amplitude(pin_dbm)), tran_analysis(cycles), saved,
                      level)
    return simulate(settings, deck, "time", saved)
