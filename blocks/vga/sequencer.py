# ============================================================================
# sequencer.py  Precharge timer and bias enable from EN
# ============================================================================

from kabcellkit.magic import LayoutError
from kabcellkit.primitives import Gate, Mos, ResString
from kabcellkit.primitives.base import KIT

from .floorplan import Floorplan
from .rows import DeviceRow

# ----------------------------------------------------------------------------
# Sizes, um
# ----------------------------------------------------------------------------
DELAY_SEGMENT_L  = 40.0     # res_high_po 0.35 um, ten segments, about 408 kOhm
DELAY_SEGMENTS   = 10
CAP_W            = 10.0     # pfet gate on D, channel at VDD, inverted while D is low
CAP_L            = 10.0
CAP_UNITS        = 5
RESET_W          = 1.0      # discharges D in about 10 ns
RESET_L          = 0.15

# The first inverter sees the slow ramp on D, so its long channel keeps the
# crowbar current to about 1 uA.
SLOW_INVERTER    = dict(wn=0.42, wp=0.42, l=0.5)
INVERTER         = dict(wn=0.42, wp=0.84, l=0.15)
NAND             = dict(wn=0.84, wp=0.84, l=0.15)

PORTS = ["EN", "PC", "PCB", "ON", "ONB", "VDD", "VSS"]

# Gate instances: name, kind, sizes, inputs, output
GATES = [
    ("ien", "inv",   INVERTER,      ("EN",),        "ENB"),
    ("id1", "inv",   SLOW_INVERTER, ("D",),         "DB"),
    ("id2", "inv",   INVERTER,      ("DB",),        "DD"),
    ("npc", "nand2", NAND,          ("EN", "DD"),   "PC"),
    ("ipc", "inv",   INVERTER,      ("PC",),        "PCB"),
    ("non", "nand2", NAND,          ("ENB", "DB"),  "ON"),
    ("ion", "inv",   INVERTER,      ("ON",),        "ONB"),
]


class Sequencer(Floorplan):
    """PC high while EN is low and for Tpc after it rises; ON high until D is discharged."""

    ports = PORTS

    def __init__(self, name="sequencer", kit=KIT):
        self.name = name
        self.kit = kit
        self.gates = [(Gate(f"{name}_{label}", kit, kind=kind, **sizes), inputs, output)
                      for label, kind, sizes, inputs, output in GATES]
        self.delay = ResString(f"{name}_rd", kit, device="res_high_po", w=0.35,
                               segment_l=DELAY_SEGMENT_L, segments=DELAY_SEGMENTS)
        self.caps = DeviceRow(f"{name}_caps", [
            (Mos(f"{name}_mc{index}", kit, device="pfet_01v8", w=CAP_W, l=CAP_L),
             {"D": "VDD", "G": "D", "S": "VDD"})
            for index in range(1, CAP_UNITS + 1)
        ], ring_net="VDD")
        self.reset = DeviceRow(f"{name}_reset", [
            (Mos(f"{name}_mrst", kit, device="nfet_01v8", w=RESET_W, l=RESET_L),
             {"D": "D", "G": "ENB", "S": "VSS"}),
        ], ring_net="VSS")

    def check(self):
        self.delay.check()
        for gate, _, _ in self.gates:
            gate.check()
        for row in (self.caps, self.reset):
            for mos, _ in row.devices:
                mos.check()

    # ------------------------------------------------------------------------
    # Schematic
    # ------------------------------------------------------------------------

    def spice(self):
        self.check()
        instances = [f"X{gate.name.split('_', 1)[1].upper()} {' '.join(inputs)} {output} VDD VSS {gate.name}"
                     for gate, inputs, output in self.gates]
        lines = [f"* {self.name}: precharge timer and bias enable",
                 f".subckt {self.name} {' '.join(PORTS)}",
                 f"XRD EN D VSS {self.delay.name}",
                 *self.caps.spice_lines(),
                 *self.reset.spice_lines(),
                 *instances,
                 f".ends {self.name}"]
        parts = [self.delay.spice(), *(gate.spice() for gate, _, _ in self.gates)]
        return "".join(parts) + "\n".join(lines) + "\n"

    def draw(self, tcl):
        raise LayoutError(f"{self.name}: the sequencer has no layout yet")
