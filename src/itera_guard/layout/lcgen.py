"""Place and route a cell's transistors with LibreCell's lclayout, through its Python API.

lclayout is driven, never copied; its defects met on SG13G2 are patched here from outside:
  * lccommon.net_util decides NMOS by a model name starting with 'n' (sg13_lv_nmos became PMOS):
    the channel type is set from the kit device name after loading.
  * its notch filler does `region += shape`, which klayout 0.30 refuses for shapes with properties:
    Region.__iadd__ is given a fallback that inserts the shape (in this process only).
  * it routes I/O nets to a virtual pin touching every node, so a split output passed as routed:
    every net is routed as an internal net and post.py draws the pins.
  * its taps (Metal1 keep-out, no Activ) are switched off: the template's rings replace them.
  * its placer orders by object identity: the placement is pinned in cells/<cell>/placement.json.
"""
from __future__ import annotations

import logging
import os
from pathlib import Path

import klayout.db as db

from itera_guard import ROOT

TECH_FILE = ROOT / "tech" / "lclayout_sg13g2.py"
log = logging.getLogger(__name__)


class LayoutError(RuntimeError):
    pass


def _patch_lclayout():
    import lclayout.standalone as sa
    from lccommon import net_util
    from lclayout.data_types import ChannelType

    if getattr(sa, "_ig_patched", False):
        return

    def load_transistor_netlist(path, circuit_name, force_lowercase=False):
        netlist, circuit = net_util.load_subcircuit(path, circuit_name)
        if circuit is None:
            raise LayoutError(f"{path}: no subcircuit '{circuit_name}'")
        transistors, pins = net_util.extract_transistors(circuit, force_lowercase)
        kinds = {d.name: d.device_class().name.lower() for d in circuit.each_device()}
        for t in transistors:
            model = kinds[t.name]
            if "nmos" in model:
                t.channel_type = ChannelType.NMOS
            elif "pmos" in model:
                t.channel_type = ChannelType.PMOS
            else:
                raise LayoutError(f"{path}: device {t.name} has model '{model}', not sg13_lv_nmos/pmos")
        return transistors, pins

    sa.load_transistor_netlist = load_transistor_netlist

    orig_iadd = db.Region.__iadd__

    def iadd(self, other):
        try:
            return orig_iadd(self, other)
        except (TypeError, RuntimeError):
            self.insert(other)
            return self

    db.Region.__iadd__ = iadd
    sa._ig_patched = True


def place_and_route(cdl: Path, cell: str, placement_file: Path | None = None):
    """Run lclayout on one cell. Returns (layout, top_cell, shapes: {lclayout layer name: db.Shapes},
    the LcLayout object, whose transistor layouts post.py reads to name the nets)."""
    _patch_lclayout()
    from lclayout import tech_util
    from lclayout.graphrouter.hv_router import HVGraphRouter
    from lclayout.graphrouter.pathfinder import PathFinderGraphRouter
    from lclayout.graphrouter.signal_router import DijkstraRouter
    from lclayout.place.euler_placer import EulerPlacer
    from lclayout.standalone import LcLayout

    os.environ["IG_TEMPLATE"] = str(ROOT / "tech" / "template.yaml")
    tech = tech_util.load_tech_file(str(TECH_FILE))
    layout = db.Layout()
    router = HVGraphRouter(PathFinderGraphRouter(DijkstraRouter(), max_iterations=1000),
                           orientation_change_penalty=tech.orientation_change_penalty)
    lc = LcLayout(tech=tech, layout=layout, placer=EulerPlacer(), router=router)
    lc._place_max_candidates = 4
    # lclayout routes I/O nets to a virtual pin that touches every node, so a split output passed as
    # routed; with no I/O pins every net is routed as an internal net, and post.py draws the pins.
    load = lc._01_load_netlist

    def load_without_io(netlist_path, cell_name):
        load(netlist_path, cell_name)
        lc.io_pins = set()

    lc._01_load_netlist = load_without_io
    # Taps and rings are the template's (klayout.db), not lclayout's weak Metal1-keep-out taps.
    lc._08_2_insert_well_taps = lambda vdd_net, gnd_net: None
    lc._08_03_connect_well_taps = lambda gnd_net, vdd_net: None
    try:
        top, pin_shapes, _ = lc.create_cell_layout(cell, str(cdl),
                                                    str(placement_file) if placement_file else None)
    except Exception as e:  # lclayout raises bare Exceptions
        raise LayoutError(f"{cdl}: lclayout failed on {cell}: {e}") from e
    return layout, top, lc.shapes, lc
