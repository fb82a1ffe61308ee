# ============================================================================
# bias.py  PTAT bias: core, start-up, tail references, VBL and power-down
# ============================================================================

from kabcellkit.magic import LayoutError
from kabcellkit.primitives import Mos, PnpArray, ResString
from kabcellkit.primitives.base import KIT, ParameterError

from .floorplan import Floorplan
from .rows import DeviceRow

# ----------------------------------------------------------------------------
# Sizes, um
# ----------------------------------------------------------------------------
# A pfet_01v8 of 0.5 um length has a threshold near 1.0 V at tt and 1.15 V at
# ss_cold, so no pfet diode can stack on a PNP in 1.8 V. The core's pfets are
# current sources, and an nfet-input amplifier holds the two emitters equal.
MIRROR_W         = 10.0     # one pfet mirror unit, about 11 uA at tt
MIRROR_L         = 0.5
AMP_W            = 10.0     # nfet input pair
AMP_L            = 2.0
LOAD_W           = 5.0      # pfet loads at the mirror unit's current density
LOAD_L           = 0.5
AMP_TAIL_W       = 4.0      # amplifier tail and its diode
AMP_TAIL_L       = 2.0
TAIL_UNIT_W      = 4.0      # one unit of the block's tail mirrors, as its reference diode
TAIL_UNIT_L      = 0.5
SWITCH_W         = 0.42     # power-down pulls
SWITCH_L         = 0.5

# The start-up pulls PG down through a long nfet, so the tails overshoot to
# about twice their current for 50 ns instead of four times for 20 ns.
STARTUP_PULLUP   = (0.42, 8.0)
STARTUP_SENSE    = (1.0, 1.0)
STARTUP_KICK     = (0.42, 10.0)

# Every resistor is a 3.8 um segment of res_high_po 0.35 um. R1 is one
# segment and R2 ten, so VBL = VBE + 10 x delta-VBE holds its ratio at every
# corner.
SEGMENT_L        = 3.8
R1_SEGMENTS      = 1
R2_SEGMENTS      = 10

TAIL_REFERENCES  = 4        # VBN1 to VBN4, one per unit tail
REFERENCE_UNITS  = 4        # mirror units per tail reference and per IREF

PORTS = ["VDD", "VSS", "ON", "ONB", "VBN1", "VBN2", "VBN3", "VBN4", "IREF", "VBL"]


class Bias(Floorplan):
    """PTAT core on a 1:8 PnpArray with the tail references, VBL and power-down."""

    ports = PORTS

    def __init__(self, name="bias", kit=KIT):
        self.name = name
        self.kit = kit

        def mos(label, device, w, l):
            return Mos(f"{name}_{label}", kit, device=device, w=w, l=l)

        def unit(label):
            return mos(label, "pfet_01v8", MIRROR_W, MIRROR_L)

        # core pfets, amplifier loads, power-down pulls and start-up pull-up
        self.core_pfets = DeviceRow(f"{name}_core_pfets", [
            (unit("mpc"), {"D": "E1", "G": "PG", "S": "VDD"}),
            (unit("mpr"), {"D": "RT", "G": "PG", "S": "VDD"}),
            (unit("mpa"), {"D": "NB", "G": "PG", "S": "VDD"}),
            (unit("mpv"), {"D": "VBL", "G": "PG", "S": "VDD"}),
            (mos("mla", "pfet_01v8", LOAD_W, LOAD_L), {"D": "ND", "G": "ND", "S": "VDD"}),
            (mos("mlb", "pfet_01v8", LOAD_W, LOAD_L), {"D": "PG", "G": "ND", "S": "VDD"}),
            (mos("mfpg", "pfet_01v8", SWITCH_W, SWITCH_L), {"D": "PG", "G": "ON", "S": "VDD"}),
            (mos("mfnd", "pfet_01v8", SWITCH_W, SWITCH_L), {"D": "ND", "G": "ON", "S": "VDD"}),
            (mos("msp", "pfet_01v8", *STARTUP_PULLUP), {"D": "SU", "G": "ONB", "S": "VDD"}),
        ], ring_net="VDD", split=True)

        # tail references and IREF, interleaved so that each takes one unit in five
        outputs = [f"VBN{index}" for index in range(1, TAIL_REFERENCES + 1)] + ["IREF"]
        self.output_pfets = DeviceRow(f"{name}_output_pfets", [
            (unit(f"mo{net.lower()}_{turn}"), {"D": net, "G": "PG", "S": "VDD"})
            for turn in range(1, REFERENCE_UNITS + 1) for net in outputs
        ], ring_net="VDD")

        # amplifier, start-up sense and kick, tail reference diodes, power-down pulls
        diodes = [(mos(f"mdn{index}", "nfet_01v8", TAIL_UNIT_W, TAIL_UNIT_L),
                   {"D": f"VBN{index}", "G": f"VBN{index}", "S": "VSS"})
                  for index in range(1, TAIL_REFERENCES + 1)]
        pulls = [(mos(f"mf{net.lower()}", "nfet_01v8", SWITCH_W, SWITCH_L), {"D": net, "G": "ONB", "S": "VSS"})
                 for net in ("NB", "SU", "IREF", *(f"VBN{index}" for index in range(1, TAIL_REFERENCES + 1)))]
        self.nfets = DeviceRow(f"{name}_nfets", [
            (mos("mna", "nfet_01v8", AMP_W, AMP_L), {"D": "ND", "G": "RT", "S": "NS"}),
            (mos("mnb", "nfet_01v8", AMP_W, AMP_L), {"D": "PG", "G": "E1", "S": "NS"}),
            (mos("mnt", "nfet_01v8", AMP_TAIL_W, AMP_TAIL_L), {"D": "NS", "G": "NB", "S": "VSS"}),
            (mos("mnd", "nfet_01v8", AMP_TAIL_W, AMP_TAIL_L), {"D": "NB", "G": "NB", "S": "VSS"}),
            (mos("msn", "nfet_01v8", *STARTUP_SENSE), {"D": "SU", "G": "NB", "S": "VSS"}),
            (mos("msk", "nfet_01v8", *STARTUP_KICK), {"D": "PG", "G": "SU", "S": "VSS"}),
            *diodes,
            *pulls,
        ], ring_net="VSS", split=True)

        self.pnp = PnpArray(f"{name}_pnp", kit)
        self.vbl_pnp = PnpArray(f"{name}_vbl_pnp", kit, outer=0)
        self.r1 = ResString(f"{name}_r1", kit, device="res_high_po", w=0.35, segment_l=SEGMENT_L,
                            segments=R1_SEGMENTS)
        self.r2 = ResString(f"{name}_r2", kit, device="res_high_po", w=0.35, segment_l=SEGMENT_L,
                            segments=R2_SEGMENTS)

    @property
    def rows(self):
        return [self.core_pfets, self.output_pfets, self.nfets]

    def check(self):
        for part in (self.pnp, self.vbl_pnp, self.r1, self.r2):
            part.check()
        for row in self.rows:
            for mos, _ in row.devices:
                mos.check()
        ratio = self.r2.value() / self.r1.value()
        if abs(ratio - R2_SEGMENTS / R1_SEGMENTS) > 1e-9:
            raise ParameterError(f"{self.name}: R2/R1 is {ratio:.4f}, not a whole number of equal segments")

    # ------------------------------------------------------------------------
    # Schematic
    # ------------------------------------------------------------------------

    def spice(self):
        self.check()
        lines = [f"* {self.name}: PTAT core, start-up, tail references, VBL and power-down",
                 f".subckt {self.name} {' '.join(PORTS)}",
                 "* core and VBL",
                 f"XPNP E1 E8 VSS VSS {self.pnp.name}",
                 f"XR1 RT E8 VSS {self.r1.name}",
                 f"XVPNP EV VSS VSS {self.vbl_pnp.name}",
                 f"XR2 VBL EV VSS {self.r2.name}",
                 "* devices",
                 *(line for row in self.rows for line in row.spice_lines()),
                 f".ends {self.name}"]
        parts = [self.pnp.spice(), self.vbl_pnp.spice(), self.r1.spice(), self.r2.spice()]
        return "".join(parts) + "\n".join(lines) + "\n"

    def draw(self, tcl):
        raise LayoutError(f"{self.name}: the bias cell has no layout yet")
