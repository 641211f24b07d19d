"""Deck text for the bench scripts"""

from biar import spice

RING_NODES = ("r0p", "r1n", "r2p", "r3n", "r0n", "r1p", "r2n", "r3p")
LOAD_WIRE = "100f"


def bits(name, value, width):
    return {f"{name}{index}": (value >> index) & 1 for index in range(width)}


def includes(header, netlist, top=None):
    lines = [f".include {header}", f".include {netlist}", f".include {spice.stdcell_netlist()}"]
    if top:
        lines.append(f".include {top}")
    return "\n".join(lines)


def static_controls(levels):
    """Static logic levels, tied to the bench rails."""
    return "\n".join(f"v{name} {name} {'vddl' if level else '0'} 0" for name, level in levels.items())


def power_up(node, release):
    """pd held high, then released through a kit buffer with a real edge."""
    return (f"vpdsrc {node}_src 0 pwl(0 {{vdd}} {release:.4g} {{vdd}} {release + 50e-12:.4g} 0)\n"
            f"xpdbuf {node} {node}_src vddl 0 sg13g2_buf_1")


def supplies():
    """The IP's supply, and a separate one for the bench's own cells."""
    return "vdd vdd 0 {vdd}\nvddl vddl 0 {vdd}"


def output_loads(nodes):
    """Each phase drives a kit buf_8 and the wire to it."""
    lines = []
    for index, node in enumerate(nodes):
        lines.append(f"xload{index} load{index} {node} vddl 0 sg13g2_buf_8")
        lines.append(f"cwire{index} {node} 0 {LOAD_WIRE}")
    return "\n".join(lines)


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.4f}" for time, value in points) + ")"


RELEASE = 1e-9
NULL_SAMPLE = 40e-9

# Gmin stepping fails on every deck of the project and costs up to 3000 iterations before source
# stepping finds the operating point, so it is skipped. Source stepping gives the same point.
OPTIONS = "method=trap gminsteps=0 rshunt=1e12"


def bias_loads():
    """The pump's and the comparator's input mirrors, as they load the bias outputs."""
    return """xcpdiode ibias_cp ibias_cp 0 0 sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=2
xcpgates vddl ibias_cp 0 0 sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=39
xcpcap ibias_cp 0 cap_cmim w=18u l=18u
ccpwire ibias_cp 0 10f
xcompdiode ibias_comp ibias_comp 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcompgates vddl ibias_comp 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u"""


def ring_loads(supply="vdd"):
    """A phase buffer on every node pair and a divider buffer on every node, sense stages on vddr."""
    lines = []
    for index in range(4):
        lines.append(f"xph{index} {supply} 0 vddr {RING_NODES[index]} {RING_NODES[index + 4]} 0 0 "
                     f"ph{index} ph{index + 4} phbuf")
    for index, node in enumerate(RING_NODES):
        lines.append(f"xdb{index} {supply} 0 vddr {node} db{index} divider_buffer")
        lines.append(f"cwdb{index} db{index} 0 9f")
        lines.append(f"cwr{index} {node} 0 6f")
    return "\n".join(lines)


def ring_instance(bias="ibias_ring"):
    ports = " ".join(RING_NODES[index] for index in (0, 4, 5, 1, 2, 6, 7, 3))
    return ("xring vdd 0 vctrl band0 band1 band2 band3 code0 code1 code2 code3 code4 trial cal_step pd\n"
            f"+ null_sample {bias} {ports} vddr ring")


def null_sample(release, length=NULL_SAMPLE):
    """null_sample held high through power-up and for length after the pd release."""
    end = release + length
    return (f"vnssrc null_sample_src 0 pwl(0 {{vdd}} {end:.4g} {{vdd}} {end + 50e-12:.4g} 0)\n"
            f"xnsbuf null_sample null_sample_src vddl 0 sg13g2_buf_1")


def ring_bench(header, netlist, schedule, start, hold, title, code=0, max_step=1 / (50 * 900e6)):
    """Ring with its real loads, stepped through (band, vctrl) settings in one transient.

    The ring starts from its power-down state with no initial condition, the bias
    settled, as the start-up sequence has it, and is released at RELEASE. The first
    setting is held until start + hold, each later one for hold (one time, or one for
    each setting). Returns the deck and the (begin, end) time of each setting.
    """
    edge = 50e-12
    holds = hold if isinstance(hold, (list, tuple)) else [hold] * len(schedule)
    windows = [(start, start + holds[0])]
    for length in holds[1:]:
        windows.append((windows[-1][1], windows[-1][1] + length))
    stop = windows[-1][1]
    waves = {f"band{index}": [] for index in range(4)}
    waves["vctrl"] = []
    for (band, vctrl), (begin, _) in zip(schedule, windows):
        levels = {**bits("band", band, 4), "vctrl": vctrl}
        for name, level in levels.items():
            points = waves[name]
            if not points:
                points.append((0.0, level))
            elif points[-1][1] != level:
                ramp = 1e-9 if name == "vctrl" else edge
                points += [(begin, points[-1][1]), (begin + ramp, level)]
    sources = [f"vvctrl vctrl 0 {pwl(waves.pop('vctrl'))}"]
    for name, points in waves.items():
        levels = " ".join(f"{time:.6g} {{{value}*vdd}}" for time, value in points)
        sources.append(f"v{name} {name} 0 pwl({levels})")
    controls = {**bits("code", code, 5), "trial": 0, "cal_step": 0}
    phases = [f"ph{index}" for index in range(8)]
    return f"""* {title}
{includes(header, netlist)}
{supplies()}
{static_controls(controls)}
{chr(10).join(sources)}
{power_up("pd", RELEASE)}
{null_sample(RELEASE)}
xbias vdd 0 ibias_cp ibias_ring ibias_comp bias
{bias_loads()}
{ring_instance()}
{ring_loads()}
{output_loads(phases)}
.options {OPTIONS}
.tran 10p {stop:.6g} 0 {max_step:.4g}
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata ring.txt v(ph0) v(vctrl) i(vdd)
.endc
.end
""", windows
