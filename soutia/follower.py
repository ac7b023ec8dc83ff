import os
import re
import sys

from model.fit import check_log, deck_text, signoff_environment
from soutia import ngspice

DECK = ngspice.REPOSITORY / "benches" / "follower.sp"
CORE = "soutia_core"
PROBED = "soutia_core_probed"
AFE = "soutia_afe"                  # the drawn leaf that holds the core in the macro's runs
GATE_PORT = "IIN_GATE"
MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
AMPLIFIER = "soutia_amp"
AMPLIFIER_INN = 4                   # token of IIN on an instance line of soutia_amp
FIGURES = ["loop_dc_db", "crossover_mhz", "pm_deg"]
PARAMETERS = ["cpd"]                # deck parameters that a row may set with at = {...}
SPICE_NUMBER = re.compile(r"^[0-9.]+(e[+-]?[0-9]+)?(f|p|n|u|m|k|meg|g|t)?$", re.IGNORECASE)


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def probed_core(text, cell=CORE):
    """A copy of cell (soutia_core by default) whose input pair takes its IIN gates from the port IIN_GATE.

    Works on the extraction (the pair's MOS gates on IIN) and on the schematic
    (the INN pin of the soutia_amp instance).
    """
    lines = joined_lines(text)
    starts = [k for k, line in enumerate(lines) if re.match(rf"^\.subckt\s+{cell}\s", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise ngspice.SimulationError(f"the netlist holds {len(starts)} definitions of {cell}")
    start = starts[0]
    end = next((k for k in range(start, len(lines)) if re.match(r"^\.ends\b", lines[k], re.IGNORECASE)), None)
    if end is None:
        raise ngspice.SimulationError(f"{cell} has no .ends")

    header = lines[start].split()
    body = []
    moved = 0
    for line in lines[start + 1:end]:
        tokens = line.split()
        if tokens and tokens[0][0] in "xX":
            nodes = [token for token in tokens[1:] if "=" not in token]
            model = nodes[-1].lower() if nodes else ""
            if model in MOS_MODELS and len(nodes) == 5 and nodes[1].upper() == "IIN":
                tokens[2] = GATE_PORT
                moved += 1
            elif model == AMPLIFIER and len(nodes) > AMPLIFIER_INN and nodes[AMPLIFIER_INN - 1].upper() == "IIN":
                tokens[AMPLIFIER_INN] = GATE_PORT
                moved += 1
        body.append(" ".join(tokens))
    if moved == 0:
        raise ngspice.SimulationError(f"no gate of {cell} sits on IIN, so the probe has nowhere to go")

    return "\n".join([
        f"* {cell} with the input pair's IIN gates on a port of their own, written by soutia/follower.py",
        " ".join([header[0], f"{cell}_probed"] + header[2:] + [GATE_PORT]),
        *body,
        f".ends {cell}_probed",
        "",
    ]), moved


def with_parameters(deck, environment):
    """The deck with a .param line for each of PARAMETERS that signoff sets as SIGNOFF_<NAME>.

    The lines go last, because the fixture's own defaults follow signoff's header.
    """
    lines = []
    for name in PARAMETERS:
        value = environment.get(f"SIGNOFF_{name.upper()}")
        if value is None:
            continue
        if not SPICE_NUMBER.match(value.strip()):
            raise ngspice.SimulationError(f"SIGNOFF_{name.upper()} is not a number: {value!r}")
        lines.append(f".param {name}={value.strip()}")
    if not lines:
        return deck
    body = deck.rstrip().splitlines()
    if not body or body[-1].strip().lower() != ".end":
        raise ngspice.SimulationError("the follower deck does not close with .end")
    return "\n".join(body[:-1] + lines + [".end", ""])


def probed_cells(name):
    """signoff's netlist with the probed copy of soutia_afe added, written to name in the run folder."""
    header, netlist, folder, _ = signoff_environment()
    folder.mkdir(parents=True, exist_ok=True)
    text = netlist.read_text()
    core, moved = probed_core(text, AFE)
    cells = folder / name
    cells.write_text(text + "\n" + core)
    return header, folder, cells, moved


def run_bench():
    header, folder, cells, moved = probed_cells("follower_cells.spice")
    deck = with_parameters(deck_text(DECK, header, cells), os.environ)
    log = ngspice.run(deck, "follower", folder)
    check_log(log, "follower")
    figures = ngspice.read_prints(log, FIGURES)
    return [(name, figures[name]) for name in FIGURES] + [("probed_gates", moved)]


def main():
    try:
        figures = run_bench()
    except ngspice.SimulationError as error:
        print(f"follower bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
