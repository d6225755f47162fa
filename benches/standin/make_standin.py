import argparse
import os
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

OUT = Path("build/standin")
SIDES = ("p", "n")
GROUPS = (1, 2, 4, 8, 16, 32, 64, 128, 256, 489)  # 1,000 units a side
BITS = 10
DELAY_STAGES = 40
SHORT_DELAY_STAGES = 4
UNIT = 'w=2u l=2u'
PITCH = 4.0
COLUMNS, ROWS = 50, 40

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"
LN, LP = "0.45u", "0.4u"


# SUBCIRCUITS
def subcircuits():
    return f"""\
.subckt inv a y vdd vss wn=0.6u wp=1.2u
xmn y a vss vss {NMOS} w={{wn}} l={LN} ng=1
xmp y a vdd vdd {PMOS} w={{wp}} l={LP} ng=1
.ends inv

.subckt nand2 a b y vdd vss
xmna y a mid vss {NMOS} w=1.2u l={LN} ng=1
xmnb mid b vss vss {NMOS} w=1.2u l={LN} ng=1
xmpa y a vdd vdd {PMOS} w=1.2u l={LP} ng=1
xmpb y b vdd vdd {PMOS} w=1.2u l={LP} ng=1
.ends nand2

.subckt c2mos a y on onb vdd vss
xmn1 y on nmid vss {NMOS} w=0.6u l={LN} ng=1
xmn2 nmid a vss vss {NMOS} w=0.6u l={LN} ng=1
xmp1 y onb pmid vdd {PMOS} w=1.2u l={LP} ng=1
xmp2 pmid a vdd vdd {PMOS} w=1.2u l={LP} ng=1
.ends c2mos

.subckt dff d q qb clk clkb rst vdd vss
xmaster d mb clkb clk vdd vss c2mos
xmid mb m vdd vss inv
xslave m qb clk clkb vdd vss c2mos
xmrst qb rst vss vss {NMOS} w=0.6u l={LN} ng=1
xout qb q vdd vss inv
.ends dff

.subckt latch inp inn outp outn clk vdd vss
xmtail tail clk vss vss {NMOS} w=2u l={LN} ng=1
xmip dp inp tail vss {NMOS} w=2u l={LN} ng=1
xmin dn inn tail vss {NMOS} w=2u l={LN} ng=1
xmnp op on dp vss {NMOS} w=1u l={LN} ng=1
xmnn on op dn vss {NMOS} w=1u l={LN} ng=1
xmpp op on vdd vdd {PMOS} w=1u l={LP} ng=1
xmpn on op vdd vdd {PMOS} w=1u l={LP} ng=1
xmrp op clk vdd vdd {PMOS} w=1u l={LP} ng=1
xmrn on clk vdd vdd {PMOS} w=1u l={LP} ng=1
xmrdp dp clk vdd vdd {PMOS} w=1u l={LP} ng=1
xmrdn dn clk vdd vdd {PMOS} w=1u l={LP} ng=1
xbp op outn vdd vss inv
xbn on outp vdd vss inv
.ends latch
"""


def driver_width(units):
    return max(0.6, round(0.6 * units ** 0.5, 2))


# STAND-IN CIRCUIT
def standin(stages=DELAY_STAGES):
    lines = [".subckt standin vdd vss cm clock conv top_p top_n inp inn outp outn"]

    # clock burst and its buffers
    lines += ["xgate clock conv clkg vdd vss nand2",
              "xclk1 clkg clk vdd vss inv wn=2u wp=4u",
              "xclk2 clk clkb vdd vss inv wn=2u wp=4u",
              "xsample conv sample vdd vss inv",
              "xsampleb sample sampleb vdd vss inv"]

    # delay line to the latch clock
    for stage in range(stages):
        source = "clk" if stage == 0 else f"dl{stage}"
        target = "clkc" if stage == stages - 1 else f"dl{stage + 1}"
        lines.append(f"xdl{stage} {source} {target} vdd vss inv")
    lines.append("xlatch inp inn outp outn clkc vdd vss latch")

    for side in SIDES:
        # johnson counter
        for bit in range(BITS):
            data = f"q{side}{BITS - 1}b" if bit == 0 else f"q{side}{bit - 1}"
            lines.append(f"xff{side}{bit} {data} q{side}{bit} q{side}{bit}b clk clkb sample vdd vss dff")

        # bottom-plate drivers
        # Bits alternate in direction, so each top plate swings about cm like a SAR's and stays inside the rails.
        # The n side moves opposite to the p side, so the latch never sees a tie.
        for bit, units in enumerate(GROUPS):
            width = driver_width(units)
            polarity = "" if (bit % 2 == 0) == (side == "p") else "b"
            lines.append(f"xpre{side}{bit} q{side}{bit}{polarity} d{side}{bit} vdd vss inv")
            lines.append(f"xdrv{side}{bit} d{side}{bit} bot{side}{bit} vdd vss inv wn={width}u wp={2 * width:.2f}u")

        # top-plate switch
        lines.append(f"xmswn{side} top_{side} sample cm vss {NMOS} w=2u l={LN} ng=1")
        lines.append(f"xmswp{side} top_{side} sampleb cm vdd {PMOS} w=4u l={LP} ng=1")

        # capacitor array
        for bit, units in enumerate(GROUPS):
            for unit in range(units):
                lines.append(f"xc{side}{bit}_{unit} top_{side} bot{side}{bit} cap_cmim {UNIT}")

    lines.append(".ends standin")
    return "\n".join(lines) + "\n"


def count(netlist, top="standin"):
    bodies, current = {}, None
    for line in netlist.split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            current = bodies.setdefault(words[1], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            current.append(words)

    def devices(name):
        total = {"mos": 0, "cap_cmim": 0}
        for words in bodies[name]:
            model = [word for word in words if "=" not in word][-1]
            if model in (NMOS, PMOS):
                total["mos"] += 1
            elif model == "cap_cmim":
                total["cap_cmim"] += 1
            elif words[0].startswith("x"):
                for kind, number in devices(model).items():
                    total[kind] += number
        return total

    return devices(top)


# TRANSIENT DECKS
CORNERS = {
    "tt": ("mos_tt", "cap_typ", 27),
    "ss_cold": ("mos_ss", "cap_wcs", -40),
    "ff_hot": ("mos_ff", "cap_bcs", 85),
}
NOISE = {
    "quiet": None,
    "nt1u": "1u",
    "nt100n": "100n",
}
RUNS = {
    "tt_quiet": ("tt", "quiet", "2m"),
    "tt_nt1u": ("tt", "nt1u", "2m"),
    "tt_nt100n": ("tt", "nt100n", "1m"),  # one period keeps it near 8 CPU-minutes
    "ss_cold_nt1u": ("ss_cold", "nt1u", "2m"),
    "ff_hot_nt1u": ("ff_hot", "nt1u", "2m"),
    "tt_nt1u_4m": ("tt", "nt1u", "4m"),
}
SECOND_LENGTH = ("tt_nt1u", "tt_nt1u_4m")
PERIOD = "1m"
BIT_PERIOD = 5.0  # us
EDGE_OFFSET = 0.35  # us, keeps every edge clear of the 1 us and 100 ns trnoise grids
TMAX = "1u"
RELTOL = "1e-4"
SAVED = ("xdut.clkc", "xdut.botp9", "outp", "outn")


def burst_clock():
    # A free-running clock source would force its edges as timepoints all through the idle part of each period,
    # which the ADC's own clock does not, so the source holds one conversion's bit cycles and repeats each period.
    points = ["0 0"]
    for bit in range(1, BITS + 1):
        rise = EDGE_OFFSET + bit * BIT_PERIOD
        points += [f"{rise:g}u 0", f"{rise + 0.01:g}u {{vdd}}", f"{rise + BIT_PERIOD / 2:g}u {{vdd}}",
                   f"{rise + BIT_PERIOD / 2 + 0.01:g}u 0"]
    points.append(f"{PERIOD} 0")
    return f"pwl({' '.join(points)}) r=0"


def deck(name, corner, nt, tstop, tmax=TMAX, netlist="standin.spice", reltol=RELTOL, held=()):
    mos, cap, temp = CORNERS[corner]
    noise = f" trnoise(0.2m {nt} 0 0)" if nt else ""
    saves = [*SAVED, *(node for node in held if node not in SAVED)]
    plates = "".join(f"meas tran {plate_measure(node)} find v({node}) at={SETTLED:g}u\n" for node in held)
    loose = "" if reltol == RELTOL else f"* reltol is loosened to {reltol} here, to be compared with the {RELTOL} run.\n"
    return f"""\
stand-in of the SAR ADC size, {name}
.lib cornerMOShv.lib {mos}
.lib cornerCAP.lib {cap}
.include {netlist}
.temp {temp}
.param vdd=0.9

* With the default options, runs with trnoise stop with "timestep too small" at clock edges, most often at
* ff_hot. Gear integration, reltol at 1e-4, 0.1 fF on every node and edges clear of the trnoise grid avoid it.
* The operating point needs the 1 Tohm shunt.
{loose}.option method=gear reltol={reltol} rshunt=1e12 cshunt=1e-16

* SUPPLIES
vvdd vdd 0 {{vdd}}
vcm cm 0 0.45

* STIMULUS
vclock clock 0 {burst_clock()}
vconv conv 0 pulse(0 {{vdd}} {2 + EDGE_OFFSET:g}u 10n 10n 50u {PERIOD})

* DEVICE UNDER TEST
xdut vdd 0 cm clock conv top_p top_n inp inn outp outn standin

* COMPARATOR NOISE
vnoisep top_p inp dc 0{noise}
vnoisen top_n inn dc 0{noise}

.control
set num_threads=1
set rndseed=1
save {' '.join(saves)}
tran 0.1u {tstop} 0 {tmax}
let decisions = v(outp) + v(outn)
meas tran tenth_clock when v(xdut.clkc)=0.45 rise=10
meas tran first_decision when decisions=0.45 rise=1
meas tran last_msb when v(xdut.botp9)=0.45 fall=last
{plates}rusage all
.endc
.end
"""


def netlist_name(stages):
    return "standin.spice" if stages == DELAY_STAGES else f"standin_dl{stages}.spice"


def write_netlist(out, stages=DELAY_STAGES):
    out.mkdir(parents=True, exist_ok=True)
    title = "stand-in circuit" if stages == DELAY_STAGES else f"stand-in circuit with a {stages}-stage delay line"
    netlist = f"* {title}, written by benches/standin/make_standin.py\n" + subcircuits() + "\n" + standin(stages)
    (out / netlist_name(stages)).write_text(netlist)
    kit_init = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    shutil.copy(kit_init, out / ".spiceinit")
    return count(netlist)


def write_transient(out):
    devices = write_netlist(out)
    for name, (corner, noise, tstop) in RUNS.items():
        (out / f"tran_{name}.sp").write_text(deck(name, corner, NOISE[noise], tstop))
    return devices


# CONVERSION DECKS
# One conversion from the operating point, through the ten bit cycles and the reset at 52.35 us
CONVERSION = "56u"
SETTLED = EDGE_OFFSET + BITS * BIT_PERIOD + 1.65  # us, 1.65 us after the last bit edge and 0.35 us ahead of the reset
HELD = ("xdut.botp9", "xdut.botn9", "xdut.botp0", "xdut.botn0", "top_p", "top_n")
LOOSE_RELTOL = "1e-3"


def plate_measure(node):
    return "end_" + node.removeprefix("xdut.")


def conversion_name(corner, stages, reltol=RELTOL):
    name = f"conv_{corner}_dl{stages}"
    return name if reltol == RELTOL else f"{name}_reltol{reltol}"


CONVERSION_RUNS = {conversion_name(corner, stages): (corner, stages, RELTOL)
                   for stages in (DELAY_STAGES, SHORT_DELAY_STAGES) for corner in CORNERS}
CONVERSION_RUNS.update({conversion_name("tt", stages, LOOSE_RELTOL): ("tt", stages, LOOSE_RELTOL)
                        for stages in (DELAY_STAGES, SHORT_DELAY_STAGES)})
RELTOL_PAIRS = tuple((conversion_name("tt", stages), conversion_name("tt", stages, LOOSE_RELTOL))
                     for stages in (DELAY_STAGES, SHORT_DELAY_STAGES))


def write_conversion(out):
    devices = {stages: write_netlist(out, stages) for stages in (DELAY_STAGES, SHORT_DELAY_STAGES)}
    for name, (corner, stages, reltol) in CONVERSION_RUNS.items():
        text = deck(name, corner, NOISE["nt1u"], CONVERSION, netlist=netlist_name(stages), reltol=reltol, held=HELD)
        (out / f"tran_{name}.sp").write_text(text)
    return devices


# MIM CELL
CELL = "mim_standin"
METAL5, TOPMETAL1, LABEL = 67, 126, 25


def write_layout(out):
    import gdstk
    from mouldkit.pcells import Pcell, PcellCache

    unit = Pcell.of("cmim", w="2u", l="2u")
    cache = PcellCache(folder="build/pcells")
    cache.make([unit])
    unit_cell = cache.cell(unit)
    (left, bottom), (right, top) = unit_cell.bounding_box()
    last_x, last_y = (COLUMNS - 1) * PITCH, (ROWS - 1) * PITCH

    cell = gdstk.Cell(CELL)
    for column in range(COLUMNS):
        for row in range(ROWS):
            cell.add(gdstk.Reference(unit_cell, (column * PITCH, row * PITCH)))

    # bottom plates, Metal5 rows on a spine
    for row in range(ROWS):
        y = row * PITCH
        cell.add(gdstk.rectangle((left, y + bottom), (last_x + right, y + top), layer=METAL5))
    spine = gdstk.rectangle((left - 4.0, bottom), (0.0, last_y + top), layer=METAL5)
    cell.add(spine)
    cell.add(gdstk.Label("bottom", (left - 2.0, last_y / 2), layer=METAL5, texttype=LABEL))

    # top plates, TopMetal1 columns on a bar
    half = 0.82  # TopMetal1 minimum width 1.64 um
    centre = (left + right) / 2
    bar_low = last_y + top + 1.4
    for column in range(COLUMNS):
        x = column * PITCH + centre
        cell.add(gdstk.rectangle((x - half, centre - half), (x + half, bar_low + 1.0), layer=TOPMETAL1))
    cell.add(gdstk.rectangle((centre - half, bar_low), (last_x + centre + half, bar_low + 4.0), layer=TOPMETAL1))
    cell.add(gdstk.Label("top", (last_x / 2, bar_low + 2.0), layer=TOPMETAL1, texttype=LABEL))

    out.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    library.write_gds(str(out / f"{CELL}.gds"))

    units = [f"xc{index} top bottom cap_cmim w=2u l=2u" for index in range(COLUMNS * ROWS)]
    schematic = [f"* {COLUMNS * ROWS} unit MIM capacitors, written by benches/standin/make_standin.py",
                 f".subckt {CELL} top bottom", *units, f".ends {CELL}"]
    (out / f"{CELL}.spice").write_text("\n".join(schematic) + "\n")
    return len(units)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("what", choices=["transient", "conversion", "layout"])
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args()
    if args.what == "transient":
        print("stand-in devices", write_transient(Path(args.out)))
    elif args.what == "conversion":
        for stages, devices in write_conversion(Path(args.out)).items():
            print(f"stand-in devices with {stages} delay stages", devices)
    else:
        print("mim_standin units", write_layout(Path(args.out)))
