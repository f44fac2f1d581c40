"""ngspice runs of a cell's probes: the batch deck, its waveforms, and the transients and CPU time
that each kind of run costs, against the library's transient limit."""

import contextlib
import resource
from dataclasses import dataclass
from pathlib import Path

from .. import edges
from ..edges import BenchError

TMAX_PS = 100
ARC_TMAX_PS = 10
LEAKAGE_TMAX_PS = 1
TRANSIENT_LIMIT = 15_000
OPTIONS = edges.OPTIONS


class CharError(RuntimeError):
    pass


@dataclass
class Netlist:
    cell: edges.Cell
    path: Path
    ports: list
    header: Path
    vdd: float


def netlist_of(cell, corner, netlist_dir, folder):
    """CELL's extracted netlist at CORNER, with the corner's header written into FOLDER."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.sp"
    header.write_text(corner.header())
    path = Path(netlist_dir) / f"{cell.name}.spice"
    try:
        ports = edges.netlist_ports(path, cell.name)
    except BenchError as err:
        raise CharError(str(err)) from None
    return Netlist(cell, path.resolve(), ports, header.resolve(), corner.vdd)


class _Count:
    """A plain count with the interface of a multiprocessing.Value."""

    def __init__(self):
        self.value = 0

    def get_lock(self):
        return contextlib.nullcontext()


class Budget:
    """The library's transient limit, taken before each batch runs. COUNTER is a shared
    multiprocessing.Value when cells run in parallel workers, else a plain count."""

    def __init__(self, limit=TRANSIENT_LIMIT, counter=None):
        self.limit = limit
        self.counter = counter if counter is not None else _Count()

    def take(self, count, what):
        with self.counter.get_lock():
            total = self.counter.value + count
            if total > self.limit:
                raise CharError(f"{what}: {total} transients, over the limit of {self.limit}")
            self.counter.value = total
        return total


def child_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class Runner:
    """Runs probes in one folder and counts cell transients and ngspice CPU seconds by kind.
    The probes of one call share a deck whose sources are PWLs of parameters, and run one after
    another with alterparam and reset, so that the models load once a batch. One deck with a
    cell instance a probe would cost more: every instance then takes the time steps of all the
    others."""

    def __init__(self, netlist, folder, budget=None):
        self.netlist = netlist
        self.folder = Path(folder)
        self.budget = budget or Budget()
        self.counts = {}
        self.cpu = {}
        self.runs = 0
        self.retries = 0

    def charge(self, shares, seconds):
        """Adds SECONDS of CPU to the kinds of SHARES ({kind: probes}) in proportion."""
        total = sum(shares.values())
        for kind, count in shares.items():
            self.cpu[kind] = self.cpu.get(kind, 0.0) + seconds * count / total

    def spice(self, text, title, kind):
        """One ngspice run, its CPU time charged to KIND."""
        before = child_cpu_s()
        try:
            edges.run_ngspice(text, self.folder, title)
        finally:
            self.charge({kind: 1}, child_cpu_s() - before)

    def run(self, kind, probes, stop_ps=None, tmax_ps=None):
        tmax_ps = tmax_ps or TMAX_PS
        shares = {}
        for probe in probes:
            probe.meta.setdefault("stop", stop_ps)
            counted = probe.meta.get("count_as", kind)
            shares[counted] = shares.get(counted, 0) + 1
        waves = {}
        if probes:
            self.budget.take(len(probes), f"{self.netlist.cell.name} {kind}")
            before = child_cpu_s()
            try:
                found = self._deck(kind, probes, tmax_ps, lambda title, tmax: batch_deck(
                    self.netlist, probes, title, tmax))
            finally:
                self.charge(shares, child_cpu_s() - before)
            waves = {probe.key: keyed(wave, probe.key) for probe, wave in zip(probes, found)}
        for counted, count in shares.items():
            self.counts[counted] = self.counts.get(counted, 0) + count
        return View(waves, self.netlist.vdd)

    def _deck(self, kind, probes, tmax_ps, write):
        """Runs a deck; a time step too small for the models is tried once more with a tenth of
        the largest step."""
        self.runs += 1
        title = f"{kind}{self.runs}"
        for tmax in (tmax_ps, tmax_ps / 10):
            try:
                edges.run_ngspice(write(title, tmax), self.folder, title)
                break
            except BenchError as err:
                if "timestep too small" not in str(err).lower() or tmax < tmax_ps:
                    raise CharError(str(err)) from None
                self.retries += 1
        out = []
        for i, probe in enumerate(probes):
            try:
                out.append(edges.read_wave(self.folder / f"{title}_{i}.wave"))
            except BenchError as err:
                raise CharError(str(err)) from None
        return out


def batch_deck(netlist, probes, title, tmax_ps):
    """One cell and its sources, then a transient for each probe."""
    cell, vdd = netlist.cell, netlist.vdd
    pins = list(cell.inputs)
    tables = []
    for probe in probes:
        missing = [pin for pin in pins if pin not in probe.signals]
        if missing:
            raise CharError(f"{cell.name}: probe {probe.key} has no source for {', '.join(missing)}")
        tables.append({pin: probe.signals[pin].points(vdd) for pin in pins})
    size = max((len(points) for table in tables for points in table.values()), default=0)

    def params(i):
        out = {}
        stop = probes[i].meta["stop"]
        for pin, points in tables[i].items():
            padded = points + [(max(stop, points[-1][0]) + 1 + k, points[-1][1])
                               for k in range(size - len(points))]
            for j, (t, v) in enumerate(padded):
                out[f"t_{pin.lower()}_{j}"] = f"{t * 1e-12:.9e}"
                out[f"v_{pin.lower()}_{j}"] = f"{v:.6g}"
        out["cl0"] = f"{probes[i].load_ff * 1e-15:.6e}"
        return out

    first = params(0)
    lines = [f"{cell.name} {title}", f".include {netlist.header}", f".include {netlist.path}"]
    lines += [f".param {name}={value}" for name, value in first.items()]
    for pin in pins:
        pairs = " ".join(f"{{t_{pin.lower()}_{j}}} {{v_{pin.lower()}_{j}}}" for j in range(size))
        lines.append(f"V{pin}_u {pin.lower()}_u 0 PWL({pairs})")
    nodes = [{"Y": "y_u", "VDD": "vdd_u", "VSS": "0"}.get(port.upper(), f"{port.lower()}_u")
             for port in netlist.ports]
    lines += [f"VSUP_u vdd_u 0 {vdd}", f"XD_u {' '.join(nodes)} {cell.name}"]
    columns = [f"i(V{pin}_u)" for pin in pins] + ["i(VSUP_u)"]
    if "Y" in (port.upper() for port in netlist.ports):
        lines.append("CL_u y_u 0 {cl0}")
        columns.append("v(y_u)")
    if cell.tree is not None:
        columns += ["v(xd_u.dyn)", "v(xd_u.fb)", "v(xd_u.foot)"]
    lines += [f".option {OPTIONS}", ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames"]
    for i, probe in enumerate(probes):
        if i:
            lines += [f"alterparam {name}={value}" for name, value in params(i).items()]
            lines.append("reset")
        lines += [f"tran 1p {probe.meta['stop']:.3f}p 0 {tmax_ps:g}p",
                  f"wrdata {title}_{i}.wave {' '.join(columns)}",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def keyed(wave, key):
    """The deck's columns named by the probe's KEY in place of the instance's suffix."""
    return edges.Wave({name.replace("_u)", f"_{key})").replace("_u.", f"_{key}."): values
                       for name, values in wave.columns.items()})


class View:
    """Waveforms of each probe, by its key."""

    def __init__(self, waves, vdd):
        self.waves = waves
        self.vdd = vdd

    def y(self, key):
        return f"v(y_{key})"

    def delay(self, key, t50, rising, until):
        return edges.delay_after(self.waves[key], self.y(key), self.vdd, rising, t50, until)

    def transition(self, key, rising, t0, until):
        low, high = 0.2 * self.vdd, 0.8 * self.vdd
        first = self.waves[key].crossing(self.y(key), low if rising else high, rising, t0, until)
        if first is None:
            return None
        last = self.waves[key].crossing(self.y(key), high if rising else low, rising, first, until)
        return None if last is None else last - first

    def settle(self, key, level, t0, t1):
        """Time after T0 from which Y stays within the band of LEVEL (0 or 1) up to T1, or None."""
        times, values = self.waves[key].time, self.waves[key].column(self.y(key))
        target, band = level * self.vdd, edges.RAIL_BAND * self.vdd
        if abs(self.waves[key].at(self.y(key), t1) - target) > band:
            return None
        last_out = None
        for i, (t, v) in enumerate(zip(times, values)):
            if t0 <= t <= t1 and abs(v - target) > band:
                last_out = i
        if last_out is None:
            return 0.0
        # interpolate the last entry into the band
        t_out, v_out = times[last_out], values[last_out]
        t_next, v_next = times[last_out + 1], values[last_out + 1]
        edge = target + band if v_out > target else target - band
        t_in = t_out + (edge - v_out) / (v_next - v_out) * (t_next - t_out)
        return t_in - t0

    def level(self, key, t):
        return self.waves[key].at(self.y(key), t) / self.vdd

    def least(self, key, node, t0, t1):
        return min(self.waves[key].window(self.node(key, node), t0, t1)) / self.vdd

    def most(self, key, node, t0, t1):
        return max(self.waves[key].window(self.node(key, node), t0, t1)) / self.vdd

    def nodes(self, key):
        """.nodeset names of Y and the inner nodes, by their waveform columns."""
        out = {"v(y)": self.y(key)}
        for node in ("dyn", "fb", "foot"):
            column = f"v(xd_{key}.{node})"
            if column in self.waves[key].columns:
                out[f"v(xd.{node})"] = column
        return out

    def node(self, key, node):
        return self.y(key) if node == "y" else f"v(xd_{key}.dyn)"

    def supply_fj(self, key, t0, t1):
        """Energy that VDD delivers over [T0, T1], fJ."""
        return -self.waves[key].integral(f"i(VSUP_{key})", t0, t1) * self.vdd * 1e3

    def internal_fj(self, key, t0, t1, leak_pw):
        """VDD's energy over [T0, T1] less leakage at LEAK_PW (pW x ps = 1e-9 fJ)."""
        return self.supply_fj(key, t0, t1) - leak_pw * (t1 - t0) * 1e-9

    def supply_pw(self, key, t0, t1):
        return -self.waves[key].integral(f"i(VSUP_{key})", t0, t1) / (t1 - t0) * self.vdd * 1e12

    def charge_ff(self, key, pin, t0, t1):
        """Charge that PIN's source delivers over [T0, T1] divided by VDD, fF."""
        return -self.waves[key].integral(f"i(V{pin}_{key})", t0, t1) / self.vdd * 1e3
