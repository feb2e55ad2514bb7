# ------------------------------------------------------------------------------
# pin_order.py    Pin order of the xschem symbol against the subcircuit
# ------------------------------------------------------------------------------
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

HERE           = Path(__file__).resolve().parent
RCFILE         = HERE/"xschemrc"
TIME_LIMIT     = 120                             # s, one netlist takes under 1


class PinOrderError(Exception):
    pass


def logical_lines(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    path = Path(path)
    if not path.is_file():
        raise PinOrderError(f"{path}: no such file")
    lines = []
    for line in path.read_text().splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subckt_ports(path, name):
    for line in logical_lines(path):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            if not ports:
                raise PinOrderError(f"{path}: subcircuit {name} has no ports")
            return ports
    raise PinOrderError(f"{path}: no subcircuit {name}")


def instance_nets(path, instance, cell):
    """Nets of one instance of cell, in the order of the netlist line."""
    found = []
    for line in logical_lines(path):
        words = line.split()
        if words[0].lower() == instance.lower():
            found.append(words)
    if len(found) != 1:
        raise PinOrderError(f"{path}: {len(found)} lines for instance {instance}, not 1")
    words = [word for word in found[0] if "=" not in word]
    if len(words) < 2 or words[-1].lower() != cell.lower():
        raise PinOrderError(f"{path}: instance {instance} is not of {cell}")
    return words[1:-1]


def compare(nets, ports):
    """Lines of findings, one for each differing position, and whether the
    instance's nets name the subcircuit's ports in the same order."""
    lines = []
    for position in range(max(len(nets), len(ports))):
        net = nets[position] if position < len(nets) else "nothing"
        port = ports[position] if position < len(ports) else "nothing"
        if net.lower() != port.lower():
            lines.append(f"pin {position + 1}: {net} where the subcircuit has {port}")
    if len(nets) != len(ports):
        lines.append(f"{len(nets)} pins on the instance, {len(ports)} ports on the subcircuit")
    return lines, not lines


# ------------------------------------------------------------------------------
# Netlist from xschem
# ------------------------------------------------------------------------------

def netlist(schematic, folder, xschem="xschem"):
    """Runs xschem in batch mode on schematic and returns the netlist that it
    wrote in folder."""
    schematic = Path(schematic).resolve()
    folder = Path(folder).resolve()
    if shutil.which(xschem) is None:
        raise PinOrderError(f"{xschem} not found")
    if not schematic.is_file():
        raise PinOrderError(f"{schematic}: no such file")
    folder.mkdir(parents=True, exist_ok=True)
    result = folder/(schematic.stem + ".spice")
    result.unlink(missing_ok=True)

    # xschem makes ~/.xschem on its first start, so it runs with a HOME of
    # its own and reads no settings but RCFILE.
    with tempfile.TemporaryDirectory() as home:
        command = [xschem, "-n", "-s", "-q", "-x", "--pipe", "--rcfile", str(RCFILE),
                   "--netlist_path", str(folder), str(schematic)]
        try:
            run = subprocess.run(command, cwd=folder, env=dict(os.environ, HOME=home),
                                 stdin=subprocess.DEVNULL, capture_output=True,
                                 text=True, timeout=TIME_LIMIT)
        except subprocess.TimeoutExpired:
            raise PinOrderError(f"xschem ran past {TIME_LIMIT} s on {schematic}")

    # xschem exits non-zero on an open or undriven net as well.
    if run.returncode != 0:
        raise PinOrderError(f"xschem exited with {run.returncode} on {schematic}:\n"
                            + run.stdout + run.stderr)
    if not result.is_file() or result.stat().st_size == 0:
        raise PinOrderError(f"xschem wrote no netlist {result}")
    return result
