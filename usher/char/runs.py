"""ngspice runs of a cell's probes: the session that holds the cell, its waveforms, and the
transients and CPU time that each kind of run costs, against the library's transient limit."""

import contextlib
import os
import resource
import shutil
import subprocess
import weakref
from dataclasses import dataclass
from pathlib import Path

from .. import edges
from ..edges import BenchError

TMAX_PS = 100
ARC_TMAX_PS = 10
LEAKAGE_TMAX_PS = 1
# A 0.01 fF step of max_capacitance moves Y at CLK's fall by 0.03 to 0.1 % of VDD. Near the
# figures a 100 ps step read Y up to 0.9 % of VDD low and settling times up to 22 ps short
# against runs at 0.1 ps, and 2 ps agrees with them within 0.002 % and 0.19 ps
# (runs/char/settle_step.txt). At 0.1 ps, reltol 1e-5 and 1e-6 moved Y by 0.001 % at most
# (ANT_BUF_X1, ss).
SETTLE_TMAX_PS = 2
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
    One ngspice process holds the cell and its PWL sources, and runs each probe by altering
    the sources and the load, so that the models load once for the cell and corner. One
    deck with a cell instance a probe would cost more: every instance then takes the time steps
    of all the others."""

    def __init__(self, netlist, folder, budget=None):
        self.netlist = netlist
        self.folder = Path(folder)
        self.budget = budget or Budget()
        self.counts = {}
        self.cpu = {}
        self.runs = 0
        self.retries = 0
        # searches that started from the reference library: confirmed there, or searched on
        self.seeds = {"confirmed": 0, "searched": 0}
        self.session = None
        self.probes = 0

    def charge(self, shares, seconds):
        """Adds SECONDS of CPU to the kinds of SHARES ({kind: probes}) in proportion."""
        total = sum(shares.values())
        for kind, count in shares.items():
            self.cpu[kind] = self.cpu.get(kind, 0.0) + seconds * count / total

    def spice(self, text, title, kind):
        """One ngspice run of its own, its CPU time charged to KIND."""
        self.runs += 1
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
            found, seconds = self._deck(kind, probes, tmax_ps)
            self.charge(shares, seconds)
            waves = {probe.key: keyed(wave, probe.key) for probe, wave in zip(probes, found)}
        for counted, count in shares.items():
            self.counts[counted] = self.counts.get(counted, 0) + count
        return View(waves, self.netlist.vdd)

    def _deck(self, kind, probes, tmax_ps):
        """The probes' waveforms and the session's CPU seconds for them. A time step too small
        for the models is tried once more with a tenth of the largest step."""
        tables = [probe_points(self.netlist, probe) for probe in probes]
        if self.session is None:
            self.runs += 1
            try:
                self.session = Session(self.netlist, self.folder, f"session{self.runs}")
            except BenchError as err:
                raise CharError(str(err)) from None
        session = self.session
        before = session.cpu_s()
        out = []
        try:
            for probe, table in zip(probes, tables):
                self.probes += 1
                name = f"{kind}{self.probes}.wave"
                for tmax in (tmax_ps, tmax_ps / 10):
                    try:
                        session.transient(table, probe, tmax, name)
                        break
                    except BenchError as err:
                        if "timestep too small" not in str(err).lower() or tmax < tmax_ps:
                            raise CharError(str(err)) from None
                        self.retries += 1
                try:
                    out.append(edges.read_wave(self.folder / name))
                except BenchError as err:
                    raise CharError(str(err)) from None
        finally:
            seconds = session.cpu_s() - before
        return out, seconds

    def close(self):
        if self.session is not None:
            self.session.close()
            self.session = None


DONE = "@@usher done"


def probe_points(netlist, probe):
    """{pin: PWL points} of a probe, for every input of the cell."""
    missing = [pin for pin in netlist.cell.inputs if pin not in probe.signals]
    if missing:
        raise CharError(f"{netlist.cell.name}: probe {probe.key} has no source for {', '.join(missing)}")
    return {pin: probe.signals[pin].points(netlist.vdd) for pin in netlist.cell.inputs}


class Session:
    """One ngspice process in pipe mode with the cell, its load and PWL sources, which each
    probe alters before its transient. Its commands and replies go to TITLE.out."""

    def __init__(self, netlist, folder, title):
        self.netlist = netlist
        self.columns = [f"i(V{pin}_u)" for pin in netlist.cell.inputs] + ["i(VSUP_u)"]
        self.loaded = "Y" in (port.upper() for port in netlist.ports)
        if self.loaded:
            self.columns.append("v(y_u)")
        if netlist.cell.tree is not None:
            self.columns += ["v(xd_u.dyn)", "v(xd_u.fb)", "v(xd_u.foot)"]
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(edges.spiceinit(), folder / ".spiceinit")
        (folder / f"{title}.sp").write_text(session_deck(netlist, title))
        self.log = open(folder / f"{title}.out", "w")
        self.process = subprocess.Popen(["ngspice", "-p", f"{title}.sp"], cwd=folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, env=dict(os.environ, PDK="ihp-sg13g2"))
        # a worker that dies leaves no ngspice behind
        self._end = weakref.finalize(self, self.process.kill)
        self.command("set num_threads=1", "set wr_singlescale", "set wr_vecnames")

    def command(self, *lines):
        """Sends LINES and returns ngspice's reply; an error in it raises BenchError."""
        try:
            self.process.stdin.write("\n".join(lines) + f"\necho {DONE}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise BenchError(f"ngspice ended before {lines[0]!r} (see {self.log.name})") from None
        reply = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(reply))
                self.log.flush()
                raise BenchError(f"ngspice ended during {lines[0]!r} (see {self.log.name})")
            if line.strip() == DONE:
                break
            reply.append(line)
        self.log.write("".join(reply))
        errors = edges.ngspice_errors(reply)
        if errors:
            self.log.flush()
            raise BenchError(f"ngspice failed on {self.log.name}: {errors[0].strip()}")
        return reply

    def transient(self, table, probe, tmax_ps, wave):
        lines = []
        for pin, points in table.items():
            pairs = " ".join(f"{t * 1e-12:.9e} {v:.6g}" for t, v in points)
            lines.append(f"alter V{pin}_u pwl = [ {pairs} ]")
        if self.loaded:
            lines.append(f"alter CL_u = {probe.load_ff * 1e-15:.6e}")
        lines += [f"tran 1p {probe.meta['stop']:.3f}p 0 {tmax_ps:g}p",
                  f"wrdata {wave} {' '.join(self.columns)}", "destroy all"]
        self.command(*lines)

    def cpu_s(self):
        """The process's own CPU seconds so far."""
        try:
            fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        except OSError:
            raise CharError(f"ngspice {self.process.pid}: no CPU time to read") from None
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        self.process.wait()
        self._end.detach()
        self.log.close()


def session_deck(netlist, title):
    """The cell, its sources and its load, which each probe alters; no analysis."""
    cell, vdd = netlist.cell, netlist.vdd
    lines = [f"{cell.name} {title}", f".include {netlist.header}", f".include {netlist.path}"]
    lines += [f"V{pin}_u {pin.lower()}_u 0 PWL(0 0 1e-12 0)" for pin in cell.inputs]
    nodes = [{"Y": "y_u", "VDD": "vdd_u", "VSS": "0"}.get(port.upper(), f"{port.lower()}_u")
             for port in netlist.ports]
    lines += [f"VSUP_u vdd_u 0 {vdd}", f"XD_u {' '.join(nodes)} {cell.name}"]
    if "Y" in (port.upper() for port in netlist.ports):
        lines.append("CL_u y_u 0 1e-15")
    lines += [f".option {OPTIONS}", ".end"]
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
            if t0 <= t <= t1 and abs(edges.finite(v, self.y(key), t) - target) > band:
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
