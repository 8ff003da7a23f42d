"""Writes ip/ldo/xschem/ldo.sch: every device of the regulator on a grid, its pins tied to labelled stubs."""
import sys

N, P = "sg13g2_pr/sg13_hv_nmos.sym", "sg13g2_pr/sg13_hv_pmos.sym"
RHIGH, RPPD, CMIM = "sg13g2_pr/rhigh.sym", "sg13g2_pr/rppd.sym", "sg13g2_pr/cap_cmim.sym"

# group title, then instance, symbol, nets (drain gate source bulk, or the two ends), sizing section
GROUPS = [
    ("bias from IBIAS", [
        ("Mbias", P, "IBIAS IBIAS VDD VDD", "bias_diode"),
        ("M5", P, "T IBIAS VDD VDD", "tail"),
        ("M10", P, "P IBIAS VDD VDD", "source_p"),
        ("Mfeed_fixed", P, "NB IBIAS VDD VDD", "feed"),
        ("Mfeed_track", P, "NT IBIAS VDD VDD", "feed"),
        ("Mfeed_stack", P, "VBN IBIAS VDD VDD", "feed"),
        ("Mweak", P, "XS IBIAS VDD VDD", "holdoff"),
        ("Mstarve_q", P, "LS IBIAS VDD VDD", "starve"),
        ("Mstarve_qb", P, "LSB IBIAS VDD VDD", "starve"),
        ("Mready", P, "RC IBIAS VDD VDD", "feed"),
    ]),
    ("NMOS lines: NB fixed, NT load-tracking", [
        ("Mline_fixed", N, "NB NB VSS VSS", "line"),
        ("Mline_track", N, "NT NT VSS VSS", "line"),
        ("M11", N, "A NT VSS VSS", "sink_n"),
        ("Mstack_sink", N, "VBP NT VSS VSS", "line"),
        ("Mbleed", N, "VOUT NB VSS VSS", "bleed"),
        ("Mcap_sink", N, "HC NB VSS VSS", "line"),
        ("Mlimit_bias", N, "GA NB VSS VSS", "limit_sink"),
        ("Mlimit_sink", N, "L NB VSS VSS", "limit_sink"),
    ]),
    ("load tracking from the replica", [
        ("Mtrack", P, "REP REP VDD VDD", "track_diode"),
        ("Mtrack_tail", P, "T REP VDD VDD", "track_tail"),
        ("Mtrack_float", P, "P REP VDD VDD", "track_float"),
        ("Mtrack_stack", P, "VBN REP VDD VDD", "track_stack"),
        ("Mtrack_line", P, "NT REP VDD VDD", "track_stack"),
    ]),
    ("error amplifier: FBA on the diode side", [
        ("M1", P, "N1 FBA T T", "pair"),
        ("M2", P, "A VREF T T", "pair"),
        ("M3", N, "N1 N1 VSS VSS", "mirror"),
        ("M4", N, "A N1 VSS VSS", "mirror"),
    ]),
    ("class AB with translinear stacks, pull-up referred to VDD", [
        ("Mstack_pd", N, "TN TN VSS VSS", "stack_pulldown"),
        ("Mstack_fn", N, "VBN VBN TN VSS", "stack_float_n"),
        ("Mstack_pu", P, "TP TP VDD VDD", "stack_pullup"),
        ("Mstack_fp", P, "VBP VBP TP VDD", "stack_float_p"),
        ("M8", P, "A VBP P VDD", "float_p"),
        ("M9", N, "P VBN A VSS", "float_n"),
        ("M6", P, "X P XS VDD", "pullup"),
        ("M7", N, "X A VSS VSS", "pulldown"),
    ]),
    ("dump: only the excess of a pull-down copy over a load-tracking reference, amplified twice, sinks from VOUT", [
        ("Mdump_copy", N, "DCOPY A VSS VSS", "dump_copy"),
        ("Mdump_casc", N, "DGATE DLIFT DCOPY VSS", "dump_cascode"),
        ("Mdump_lift", P, "DLIFT IBIAS VDD VDD", "starve"),
        ("Mdump_follow", P, "VSS X DLIFT DLIFT", "dump_follow"),
        ("Mdump_diode", P, "DGATE DGATE VDD VDD", "dump_diode"),
        ("Mdump_mirror", P, "DEXCESS DGATE VDD VDD", "dump_mirror"),
        ("Mdump_ref", N, "DEXCESS NT VSS VSS", "dump_reference"),
        ("Mdump_excess", N, "DEXCESS DEXCESS VSS VSS", "dump_excess"),
        ("Mdump_hold", P, "DFOLD IBIAS VDD VDD", "starve"),
        ("Mdump_gain", N, "DFOLD DEXCESS VSS VSS", "dump_gain"),
        ("Mdump_fold", P, "DFOLD DFOLD VDD VDD", "dump_fold"),
        ("Mdump_fold_out", P, "DOUT DFOLD VDD VDD", "dump_fold"),
        ("Mdump_sink", N, "DOUT NB VSS VSS", "dump_sink"),
        ("Mdump_out_diode", N, "DOUT DOUT VSS VSS", "dump_out_diode"),
        ("Mdump", N, "VOUT DOUT VSS VSS", "dump"),
    ]),
    ("pull-up cap and hold-off", [
        ("Mcap", P, "XS HC VDD VDD", "pullup"),
        ("Mcap_diode", P, "HC HC VDD VDD", "cap_diode"),
        ("Mhold", P, "HC QB VDD VDD", "hold"),
    ]),
    ("current limit: only the excess over the reference drives Mlimiter", [
        ("Rtrip", RPPD, "VDD RB", "trip"),
        ("Mlimit_ref", P, "GA GA SNS SNS", "limit_pair"),
        ("Mlimit_sense", P, "L GA RB RB", "limit_pair"),
        ("Mexcess", N, "L L VSS VSS", "excess"),
        ("Mlimiter", N, "X L VSS VSS", "limiter"),
    ]),
    ("hold-off latch: set by the limit once the aid has ended (AIDB), reset when A leaves its rail", [
        ("Mlatch_qp", P, "Q QB LS VDD", "logic_p"),
        ("Mlatch_qn", N, "Q QB VSS VSS", "logic_n"),
        ("Mlatch_qbp", P, "QB Q LSB VDD", "logic_p"),
        ("Mlatch_qbn", N, "QB Q VSS VSS", "logic_n"),
        ("Mset", N, "QB L ARM VSS", "latch_set"),
        ("Marm", N, "ARM AIDB VSS VSS", "latch_set"),
        ("Mreset", N, "Q A VSS VSS", "latch_reset"),
    ]),
    ("during the aid the limit holds the pull-up weak without latching", [
        ("Mlimit_up", P, "LN IBIAS VDD VDD", "starve"),
        ("Mlimit_aid", N, "LN L LM VSS", "latch_set"),
        ("Mlimit_on", N, "LM AID VSS VSS", "latch_set"),
        ("Mlimit_hold", P, "HC LN VDD VDD", "hold"),
    ]),
    ("aid timing: A off its rail (DA low) for the settling delay, or the timeout from power-up", [
        ("Mrail_up", P, "DA IBIAS VDD VDD", "starve"),
        ("Mrail", N, "DA A VSS VSS", "latch_reset"),
        ("Msettle", P, "DL IBIAS VDD VDD", "feed"),
        ("Csettle", CMIM, "DL VSS", "settle_cap"),
        ("Mrestart", N, "DL DA DR VSS", "logic_n"),
        ("Mrestart_on", N, "DR AID VSS VSS", "logic_n"),
        ("Cready", CMIM, "RC VSS", "ready_cap"),
        ("Mready_p1", P, "RDB RC VDD VDD", "logic_p"),
        ("Mready_n1", N, "RDB RC VSS VSS", "logic_n"),
        ("Msettled_p", P, "DLB DL VDD VDD", "logic_p"),
        ("Msettled_n", N, "DLB DL VSS VSS", "logic_n"),
        ("Mnand_p1", P, "AIDB DLB VDD VDD", "logic_p"),
        ("Mnand_p2", P, "AIDB RDB VDD VDD", "logic_p"),
        ("Mnand_n1", N, "AIDB DLB NA VSS", "logic_n"),
        ("Mnand_n2", N, "NA RDB VSS VSS", "logic_n"),
        ("Maid_p", P, "AID AIDB VDD VDD", "logic_p"),
        ("Maid_n", N, "AID AIDB VSS VSS", "logic_n"),
    ]),
    ("start-up aid: the FB plates (FBH) held at VREF and a lead capacitor on FB while AID is high, on VREF after", [
        ("Mjoin", N, "FBH AIDB FB VSS", "aid_switch"),
        ("Mplate", N, "FBH AID VREF VSS", "aid_switch"),
        ("Clead", CMIM, "SENSE FBL", "lead_cap"),
        ("Mlead_on", N, "FBL AID FB VSS", "logic_n"),
        ("Mlead_off", N, "FBL AIDB VREF VSS", "logic_n"),
    ]),
    ("compensation, divider and output capacitor", [
        ("Cc", CMIM, "X CZ", "cc"),
        ("Rz", RHIGH, "CZ A", "rz"),
        ("Cint", CMIM, "X FBH", "cint"),
        ("Rs", RHIGH, "X G", "rs"),
        ("Cp", CMIM, "SENSE CP", "cp"),
        ("Rc", RHIGH, "CP FBH", "rc"),
        ("C2", CMIM, "FBH VSS", "c2"),
        ("Cout", CMIM, "VOUT VSS", "cout"),
    ]),
    ("divider: R1 and R2 in equal units", [
        ("R1_1", RHIGH, "SENSE R1M1", "r1"),
        ("R1_2", RHIGH, "R1M1 R1M2", "r1"),
        ("R1_3", RHIGH, "R1M2 R1M3", "r1"),
        ("R1_4", RHIGH, "R1M3 FB", "r1"),
        ("R2_1", RHIGH, "FB R2M1", "r2"),
        ("R2_2", RHIGH, "R2M1 R2M2", "r2"),
        ("R2_3", RHIGH, "R2M2 R2M3", "r2"),
        ("R2_4", RHIGH, "R2M3 VSS", "r2"),
    ]),
]

PORTS = [("VDD", "iopin"), ("VSS", "iopin"), ("VREF", "ipin"), ("IBIAS", "iopin"), ("VOUT", "iopin"),
         ("SENSE", "ipin"), ("FB", "iopin"), ("FBA", "ipin")]

NMOS_PINS = ((20, -30), (-20, 0), (20, 30), (20, 0))
PMOS_PINS = ((20, 30), (-20, 0), (20, -30), (20, 0))
TWO_PINS = ((0, -30), (0, 30))


class Sheet:
    def __init__(self):
        self.lines = []
        self.labels = 0

    def stub(self, x, y, dx, net):
        # a short wire from the pin and a label at its end
        self.lines.append(f"N {x} {y} {x + dx} {y} {{lab={net}}}")
        self.labels += 1
        flip = 1 if dx > 0 else 0
        self.lines.append(f"C {{devices/lab_pin.sym}} {x + dx} {y} 0 {flip} {{name=l{self.labels} "
                          f"sig_type=std_logic lab={net}}}")

    def device(self, name, symbol, nets, section, x, y):
        nets = nets.split()
        if symbol in (N, P):
            model = "sg13_hv_nmos" if symbol == N else "sg13_hv_pmos"
            self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={name}\nl=1u\nw=1u\nng=1\nm=1\nmodel={model}\n"
                              f"spiceprefix=X\nsizing={section}\n}}")
            for (dx, dy), net, side in zip(NMOS_PINS if symbol == N else PMOS_PINS, nets, (40, -40, 40, 80)):
                self.stub(x + dx, y + dy, side, net)
        else:
            if symbol == CMIM:
                text = f"model=cap_cmim\nw=1e-6\nl=1e-6\nm=1\nspiceprefix=X"
            else:
                text = f"w=1e-6\nl=1e-6\nmodel={symbol.split('/')[1][:-4]}\nbody=VSS\nspiceprefix=X\nb=0\nm=1"
            self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={name}\n{text}\nsizing={section}\n}}")
            for (dx, dy), net in zip(TWO_PINS, nets):
                self.stub(x + dx, y + dy, 40, net)


def main(argv):
    if len(argv) != 2:
        print("usage: place_ldo.py OUTPUT_SCH", file=sys.stderr)
        return 2
    sheet = Sheet()
    sheet.lines.append("T {ldo: the regulator. Placed by ip/ldo/xschem/place_ldo.py from its device table; edit the "
                       "table there.\nSizes are placeholders: thumbrule schematic writes w, l and ng from "
                       "ip/ldo/sizing.toml\n(section named by each instance's sizing attribute).} 0 -400 0 0 0.4 0.4 {}")
    for index, (net, kind) in enumerate(PORTS):
        y = -200 + 40 * index
        sheet.lines.append(f"C {{devices/{kind}.sym}} -300 {y} 0 {1 if kind == 'iopin' else 0} "
                           f"{{name=p{index + 1} lab={net}}}")
        sheet.stub(-300, y, 40, net)
    sheet.lines.append("C {ldo_pass.sym} -200 300 0 0 {name=xpass}")
    for (dx, dy), net in zip(((0, -80), (80, -40), (-80, 0), (80, 0), (80, 40), (0, 80)),
                             ("VDD SNS G VOUT REP VSS").split()):
        sheet.stub(-200 + dx, 300 + dy, -40 if dx < 0 else 40, net)

    y = 0
    for title, devices in GROUPS:
        sheet.lines.append(f"T {{{title}}} 0 {y - 100} 0 0 0.3 0.3 {{}}")
        for column, (name, symbol, nets, section) in enumerate(devices):
            sheet.device(name, symbol, nets, section, 100 + 220 * column, y)
        y += 260
    header = ["v {xschem version=3.4.7 file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    with open(argv[1], "w", encoding="utf-8") as stream:
        stream.write("\n".join(header + sheet.lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
