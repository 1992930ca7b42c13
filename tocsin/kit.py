import hashlib
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

CELLS = [
    "DFFHQNx1_ASAP7_75t_R",
    "DFFHQNx3_ASAP7_75t_R",
    "DFFLQx4_ASAP7_75t_R",
    "DHLx2_ASAP7_75t_R",
    "SDFHx2_ASAP7_75t_R",
    "ICGx1_ASAP7_75t_R",
]

HEADER_ATTRIBUTES = [
    "nom_voltage",
    "nom_temperature",
    "nom_process",
    "time_unit",
    "voltage_unit",
    "current_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
    "capacitive_load_unit",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
]

TEMPLATES = ["delay_template_7x7", "constraint_template_7x7"]

# The template axes are read as ps and fF and nom_voltage as V, so any other unit stops the read.
UNITS = {"time_unit": "1ps", "voltage_unit": "1V", "capacitive_load_unit": "1ff"}

RAILS = {"VDD", "VSS"}



class KitError(RuntimeError):
    """A kit file or variable is missing, or a file does not hold what is looked for.

    The item is the whole complaint ("cell LEF not found"); the path, if any, goes in front.
    """

    def __init__(self, path, item):
        super().__init__(item if path is None else f"{path}: {item}")
        self.path = None if path is None else Path(path)
        self.item = item

    def __reduce__(self):
        return (KitError, (None if self.path is None else str(self.path), self.item))


@dataclass
class Header:
    path: Path
    attributes: dict
    indices: dict            # template name -> (index_1, index_2)
    library_name: str

    @property
    def nom_voltage(self):
        return float(self.attributes["nom_voltage"])

    @property
    def nom_temperature(self):
        return float(self.attributes["nom_temperature"])

    def threshold(self, name):
        return float(self.attributes[name]) / 100.0


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    nfin: int


@dataclass
class OutputStage:
    cell: str
    output: str
    driver: str
    nfin_n: int
    nfin_p: int
    devices: list = field(default_factory=list)

    @property
    def k(self):
        return self.nfin_n / 3.0


def sha256_file(path):
    digest = hashlib.sha256()
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


class Kit:
    def __init__(self, pdk_root=None, flow_home=None, name="asap7", flavour="R"):
        pdk_root = pdk_root or os.environ.get("PDK_ROOT")
        flow_home = flow_home or os.environ.get("FLOW_HOME")
        if not pdk_root:
            raise KitError(None, f"PDK_ROOT is not set (the folder that holds {name}/)")
        if not flow_home:
            raise KitError(None, f"FLOW_HOME is not set (the folder that holds platforms/{name}/)")
        self.name = name
        self.flavour = flavour
        self.pdk_root = Path(pdk_root).resolve() / name
        self.platform = Path(flow_home).resolve() / "platforms" / name
        if not self.pdk_root.is_dir():
            raise KitError(self.pdk_root, f"kit folder of '{name}' not found")
        if not self.platform.is_dir():
            raise KitError(self.platform, f"platform folder of '{name}' not found")

    # KIT PATHS
    @property
    def osdi(self):
        return self._need(self.pdk_root / "models" / "osdi" / "bsimcmg.osdi", "BSIM-CMG OSDI model")

    def model_file(self, process):
        return self._need(self.pdk_root / "models" / "ngspice" / f"7nm_{process.upper()}.pm",
                          f"device models of process {process}")

    @property
    def spice_netlist(self):
        return self._need(self.pdk_root / "netlist" / f"asap7sc7p5t_28_{self.flavour}.sp",
                          "extracted cell netlist")

    @property
    def cdl_netlist(self):
        return self._need(self.pdk_root / "netlist" / f"asap7sc7p5t_28_{self.flavour}.cdl",
                          "cell schematics")

    @property
    def header_file(self):
        return self._need(self.platform / "lib" / "NLDM" / "asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib",
                          "shipped RVT TT sequential library")

    @property
    def lef_file(self):
        return self._need(self.platform / "lef" / f"asap7sc7p5t_28_{self.flavour}_1x_220121a.lef",
                          "cell LEF")

    @property
    def setrc_file(self):
        return self._need(self.platform / "setRC.tcl", "route RC presets")

    def combinational_libs(self, process="TT"):
        folder = self.platform / "lib" / "NLDM"
        found = sorted(folder.glob(f"asap7sc7p5t_*_RVT_{process}_nldm_*.lib*"))
        found = [path for path in found if "_SEQ_" not in path.name and "FAKE" not in path.name]
        if not found:
            raise KitError(folder, f"combinational RVT {process} libraries not found")
        return found

    @staticmethod
    def _need(path, item):
        if not path.is_file():
            raise KitError(path, f"{item} not found")
        return path


# SHIPPED HEADER
def read_header(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(path, "shipped Liberty header not found")
    text = path.read_text(errors="replace")
    library_start = re.search(r"^\s*library\s*\(", text, re.MULTILINE)
    first_cell = re.search(r"^\s*cell\s*\(", text, re.MULTILINE)
    if library_start is None:
        raise KitError(path, "library group not found")
    start = library_start.start()
    end = first_cell.start() if first_cell else len(text.rstrip().rstrip("}"))
    try:
        library = parse_liberty(text[start:end] + "\n}\n")
    except Exception as error:
        raise KitError(path, f"library header does not parse ({error})") from error

    attributes = {}
    for name in HEADER_ATTRIBUTES:
        try:
            value = library[name]
        except (KeyError, IndexError):
            value = None
        if value is None:
            raise KitError(path, f"attribute {name} not found")
        attributes[name] = value
    for name in HEADER_ATTRIBUTES:
        if name.endswith("_unit") or name == "capacitive_load_unit":
            continue
        try:
            float(attributes[name])
        except (TypeError, ValueError):
            raise KitError(path, f"{name} is {attributes[name]!r}, not a number")
    for name, unit in UNITS.items():
        value = attributes[name]
        found = "".join(str(part) for part in value) if isinstance(value, list) else str(value)
        if found.strip('"').lower() != unit.lower():
            raise KitError(path, f"{name} is {value!r}, not {unit}")

    indices = {}
    for template in TEMPLATES:
        group = None
        for candidate in library.get_groups("lu_table_template"):
            if candidate.args and str(candidate.args[0]) == template:
                group = candidate
        if group is None:
            raise KitError(path, f"lu_table_template ({template}) not found")
        axes = []
        for index in ("index_1", "index_2"):
            try:
                values = [float(v) for v in group.get_array(index).flatten()]
            except Exception:
                raise KitError(path, f"{index} of {template} not found or not numbers")
            if len(values) != 7 or any(b <= a for a, b in zip(values, values[1:])):
                raise KitError(path, f"{index} of {template} is not seven rising values")
            axes.append(values)
        indices[template] = tuple(axes)
    return Header(path, attributes, indices, str(library.args[0]))


# NETLIST REWRITE
def cell_netlist_lines(path, cell):
    """The cell's subcircuit and its parasitic subcircuits, as the kit writes them."""
    lines = []
    keep = False
    found = False
    with open(path, errors="replace") as handle:
        for line in handle:
            lowered = line.lower()
            if lowered.startswith(".subckt"):
                name = line.split()[1]
                keep = name == cell or name.startswith(f"PM_{cell}%")
                found = found or name == cell
            if keep:
                lines.append(line.rstrip("\n"))
            if lowered.startswith(".ends"):
                keep = False
    if not found:
        raise KitError(path, f"subcircuit {cell} not found")
    return lines


def rewrite_for_osdi(lines):
    """Rename M devices to N and drop W=, which the OSDI model rejects."""
    out = []
    for line in lines:
        if line.startswith(("M", "m")):
            line = "N" + line[1:]
            line = re.sub(r"\s[Ww]=\S+", "", line)
        out.append(line)
    return out


def write_through_scratch(target, text):
    """Write text to target through a scratch file and a rename, so that a reader in another
    process sees the old text or the new one, never part of either.

    A failed write removes the scratch file. Its OSError names target, because a write that
    fills the disk raises one with no file name.
    """
    target = Path(target)
    scratch = target.with_name(f".{target.name}.{os.getpid()}.tmp")
    try:
        scratch.write_text(text)
        scratch.replace(target)
    except BaseException as error:
        scratch.unlink(missing_ok=True)
        if isinstance(error, OSError) and error.filename is None:
            raise OSError(error.errno, error.strerror, str(target)) from None
        raise


def write_if_changed(target, text):
    """Write text to target through a scratch file, unless it already holds exactly that."""
    try:
        if Path(target).read_text() == text:
            return
    except (FileNotFoundError, UnicodeDecodeError):
        pass
    write_through_scratch(target, text)


def write_cell_netlist(kit, cell, folder):
    # Decks run in a worker folder, so the include path they get must be absolute
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    lines = rewrite_for_osdi(cell_netlist_lines(kit.spice_netlist, cell))
    target = folder / f"{cell}.sp"
    text = f"* {cell} from {kit.spice_netlist.name}, rewritten for the OSDI BSIM-CMG model\n"
    text += "\n".join(lines) + "\n"
    write_if_changed(target, text)
    return target


@dataclass(frozen=True)
class ProbedNetlist:
    """A kit inverter rewritten with a 0 V source in the drain of every device."""
    path: Path
    cell: str
    ports: tuple
    input: str
    output: str
    probes_n: tuple
    probes_p: tuple

    def instance(self, name, node_in, node_out):
        nodes = {"VSS": "0", "VDD": "vdd", self.input: node_in, self.output: node_out}
        return f"{name} {' '.join(nodes[port] for port in self.ports)} {self.cell}"

    def currents(self, name):
        """Drain current sums of the NMOS and the PMOS devices, into the drains."""
        return tuple(" + ".join(f"i(v.{name}.{probe})" for probe in probes)
                     for probes in (self.probes_n, self.probes_p))


def write_probed_netlist(kit, cell, folder):
    """The cell's .sp rewrite with each device's drain reached through a 0 V source.

    Only an inverter is taken, every device of which is in its output stage, because the probes
    then read the stage's drain current whatever parasitic net joins the drains to the pin.
    """
    stage = trace_output_stage(kit.cdl_netlist, cell)
    _, devices = read_cdl_devices(kit.cdl_netlist, cell)
    if len(devices) != len(stage.devices):
        raise KitError(kit.cdl_netlist, f"{cell} is not an inverter: {len(devices)} devices, "
                                        f"{len(stage.devices)} in its output stage")
    ports = subckt_ports(kit.spice_netlist, cell)
    inputs = [port for port in ports if port not in RAILS and port != stage.output]
    if sorted(ports) != sorted(RAILS | {stage.output, *inputs}) or len(inputs) != 1:
        raise KitError(kit.spice_netlist, f"{cell} ports {ports} are not VSS, VDD, one input "
                                          f"and {stage.output}")

    lines = []
    probes = {"n": [], "p": []}
    inside = False
    for line in rewrite_for_osdi(cell_netlist_lines(kit.spice_netlist, cell)):
        words = line.split()
        if line.lower().startswith(".subckt"):
            inside = words[1] == cell
        if inside and line.startswith("N"):
            polarity = words[5][0].lower()
            rail = {"n": "VSS", "p": "VDD"}.get(polarity)
            if rail is None or words[3] != rail:
                raise KitError(kit.spice_netlist, f"{words[0]} of {cell} is not a {words[5]} "
                                                  "with its source on the rail")
            # each device gets its own tap, because devices can share a drain net
            probe = f"vdrain_{words[0].lower()}"
            drain, tap = words[1], f"{words[0].lower()}_drain"
            words[1] = tap
            lines += [" ".join(words), f"{probe} {drain} {tap} 0"]
            probes[polarity].append(probe)
            continue
        lines.append(line)
    if not probes["n"] or not probes["p"]:
        raise KitError(kit.spice_netlist, f"devices of {cell} not found")

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{cell}.probed.sp"
    text = (f"* {cell} from {kit.spice_netlist.name}, rewritten for the OSDI BSIM-CMG model, "
            "with a 0 V source in each drain\n" + "\n".join(lines) + "\n")
    write_if_changed(target, text)
    return ProbedNetlist(target, cell, tuple(ports), inputs[0], stage.output,
                         tuple(probes["n"]), tuple(probes["p"]))


def subckt_ports(netlist, cell):
    with open(netlist, errors="replace") as handle:
        for line in handle:
            if line.lower().startswith(".subckt") and line.split()[1] == cell:
                return line.split()[2:]
    raise KitError(netlist, f"subcircuit {cell} not found")


# OUTPUT STAGE
def read_cdl_devices(path, cell):
    devices = []
    ports = None
    inside = False
    with open(path, errors="replace") as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if words[0].upper() == ".SUBCKT" and len(words) > 1 and words[1] == cell:
                inside = True
                ports = words[2:]
                continue
            if inside and words[0].upper() == ".ENDS":
                break
            if inside and words[0].startswith(("M", "m")):
                if len(words) < 6:
                    raise KitError(path, f"device line in {cell} has fewer than six fields: "
                                         f"{line.strip()}")
                match = re.search(r"nfin=(\d+)", line)
                if not match:
                    raise KitError(path, f"nfin of {words[0]} in {cell} not found")
                devices.append(Device(words[0], words[1], words[2], words[3], words[4],
                                      words[5], int(match.group(1))))
    if ports is None:
        raise KitError(path, f"subcircuit {cell} not found")
    if not devices:
        raise KitError(path, f"devices of {cell} not found")
    return ports, devices


def trace_output_stage(path, cell):
    ports, devices = read_cdl_devices(path, cell)
    gates = {device.gate for device in devices}
    outputs = [port for port in ports if port not in RAILS and port not in gates]
    if len(outputs) != 1:
        raise KitError(path, f"{cell} has output pins {outputs}, not one")
    output = outputs[0]

    stage = []
    for device in devices:
        ends = {device.drain, device.source}
        if output in ends and (ends - {output}) & RAILS:
            stage.append(device)
    pulldown = [device for device in stage if device.model.startswith("nmos") and "VSS" in
                {device.drain, device.source}]
    pullup = [device for device in stage if device.model.startswith("pmos") and "VDD" in
              {device.drain, device.source}]
    drivers = {device.gate for device in pulldown + pullup}
    if not pulldown or not pullup or len(drivers) != 1:
        raise KitError(path, f"inverting output stage on {output} of {cell} not found")
    return OutputStage(cell, output, drivers.pop(), sum(d.nfin for d in pulldown),
                       sum(d.nfin for d in pullup), pulldown + pullup)


def joined_lines(text):
    """Lines of a SPICE netlist with each "+" continuation joined to the line it continues."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def extracted_cell(netlist, cell):
    """Devices of a cell in an extracted netlist as (drain, gate, source, model), and its
    PM_<cell>%<net> instances as (subcircuit, ports), the first port being the ground net."""
    with open(netlist, errors="replace") as handle:
        text = handle.read()
    devices = []
    networks = []
    inside = False
    for line in joined_lines(text):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if not inside:
            continue
        if words[0].lower() == ".ends":
            inside = False
        elif words[0].lower().startswith("x") and words[-1].startswith(f"PM_{cell}%"):
            networks.append((words[-1], words[1:-1]))
        elif words[0].upper().startswith(("M", "N")) and len(words) >= 6:
            devices.append((words[1], words[2], words[3], words[5].lower()))
    return devices, networks


def stage_gate_nets(netlist, cell, output):
    """Gate nets of the devices that drive output from the rails in an extracted netlist.

    The output pin reaches its devices through the extraction's network of that net, the
    instance of PM_<cell>%<output>, which lists the device nets it joins. A latch whose node
    drives the output stage is set through these nets by .ic.
    """
    network = f"PM_{cell}%{output}"
    devices, networks = extracted_cell(netlist, cell)
    joined = [set(ports) for name, ports in networks if name == network]
    if not joined:
        raise KitError(netlist, f"{network} instance in {cell}")
    nets = joined[0]
    gates = {"nmos": set(), "pmos": set()}
    for drain, gate, source, model in devices:
        kind = model.split("_")[0]
        rail = {"nmos": "VSS", "pmos": "VDD"}.get(kind)
        if rail and {drain, source} & nets and rail in {drain, source}:
            gates[kind].add(gate)
    if not gates["nmos"] or not gates["pmos"]:
        raise KitError(netlist, f"inverting stage driving {output} of {cell} from its rails")
    return sorted(gates["nmos"] | gates["pmos"])


def extracted_groups(netlist, cell):
    """Devices of a cell in an extracted netlist, and its nets grouped into electrical nodes.

    Each PM_<cell>%<net> instance joins the device nets of one node through the extraction's
    network, so every net it lists belongs to one group, with the pin a named network reaches.
    Returns the devices as (drain, gate, source, model) and a map from each net name to its
    group, a frozenset.
    """
    devices, networks = extracted_cell(netlist, cell)
    if not devices:
        raise KitError(netlist, f"devices of {cell}")
    joined = []
    for name, ports in networks:
        pin = name.split("%", 1)[1]
        joined.append(set(ports[1:]) | (set() if pin.isdigit() else {pin}))

    groups = {}
    for nets in joined:
        merged = set(nets)
        for net in nets:
            if net in groups:
                merged |= groups[net]
        frozen = frozenset(merged)
        for net in frozen:
            groups[net] = frozen
    for drain, gate, source, _ in devices:
        for net in (drain, gate, source):
            groups.setdefault(net, frozenset({net}))
    return devices, groups


def stored_nets(netlist, cell, output):
    """Nets of the node that stores a cell's output, and whether it holds the output's level.

    The node is the one driving the output stage, or, when that node is itself the output of a
    plain inverter, that inverter's input. Returns the sorted gate nets of the node and True
    when it holds the output's own level.
    """
    devices, groups = extracted_groups(netlist, cell)
    if output not in groups:
        raise KitError(netlist, f"PM_{cell}%{output} instance in {cell}")

    def drivers(node):
        found = {"nmos": [], "pmos": []}
        for drain, gate, source, model in devices:
            kind = model.split("_")[0]
            ends = {groups[drain], groups[source]}
            if groups[drain] not in (node,) and groups[source] not in (node,):
                continue
            rail = {"nmos": "VSS", "pmos": "VDD"}.get(kind)
            other = (ends - {node}) or {node}
            found[kind].append((gate, rail is not None and any(rail in group for group in other)))
        return found

    stage = drivers(groups[output])
    gates = {groups[gate] for kind in stage for gate, railed in stage[kind] if railed}
    if len(gates) != 1 or not all(railed for kind in stage for _, railed in stage[kind]) \
            or not stage["nmos"] or not stage["pmos"]:
        raise KitError(netlist, f"inverting stage driving {output} of {cell} from its rails")
    node = gates.pop()
    before = drivers(node)
    inputs = {groups[gate] for kind in before for gate, _ in before[kind]}
    plain = (before["nmos"] and before["pmos"] and len(inputs) == 1
             and all(railed for kind in before for _, railed in before[kind]))
    # .ic is set on the gate nets alone: forcing the drains and sources of a node's pass gates
    # as well stopped the operating point of SDFHx2
    stored, same = (inputs.pop(), True) if plain else (node, False)
    gates = sorted({gate for _, gate, _, _ in devices if gate in stored})
    if not gates:
        raise KitError(netlist, f"gate nets of the node that stores {output} of {cell}")
    return gates, same


# LEF
def cell_area(path, cell):
    path = Path(path)
    if not path.is_file():
        raise KitError(path, "cell LEF not found")
    inside = False
    with open(path, errors="replace") as handle:
        for line in handle:
            words = line.split()
            if words[:2] == ["MACRO", cell]:
                inside = True
            elif inside and words[:1] == ["SIZE"]:
                try:
                    width, height = float(words[1]), float(words[3])
                except (IndexError, ValueError):
                    raise KitError(path, f"SIZE of {cell} does not parse: {line.strip()}")
                return round(width * height, 6)
            elif inside and words[:1] == ["END"] and words[1:2] == [cell]:
                break
    raise KitError(path, f"SIZE of MACRO {cell} not found")
