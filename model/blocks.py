"""Decks of the model bench: the channel's blocks with the resonator loop opened, and its power-down point."""

import argparse
import re
import sys

CORE = "coch_core"
OPEN_CORE = "coch_core_open"
CLOSED_CORE = "coch_core_closed"

# Taps that close the b loop: LPF1 reads g2 (J1 = Io - Iin) and LPF2 reads g1 (J2 = Iin - b Is).
LOOP_TAPS = {
    "g2_p": {"k1_p", "k1_n", "s1_p", "s1_n"},
    "g2_n": {"k1_p", "k1_n", "s1_p", "s1_n"},
    "g1_p": {"k2_p", "k2_n", "s2_p", "s2_n"},
    "g1_n": {"k2_p", "k2_n", "s2_p", "s2_n"},
}
TAPS_PER_GATE = 2


class DeckError(ValueError):
    """A netlist that cannot be turned into the model bench's decks."""


def subckt_lines(text, name):
    """Lines of one .subckt in a SPICE netlist, continuation lines joined, from .subckt to .ends."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip())
    start = [index for index, line in enumerate(joined) if re.match(rf"\.subckt\s+{name}\s", line, re.IGNORECASE)]
    if len(start) != 1:
        raise DeckError(f"the netlist defines {name} {len(start)} times, expected once")
    for stop in range(start[0] + 1, len(joined)):
        word = joined[stop].split()
        if word and word[0].lower() == ".ends":
            return joined[start[0]:stop + 1]
        if word and word[0].lower() == ".subckt":
            break
    raise DeckError(f"{name} has no .ends")


def open_core(text):
    """coch_core with its b loop opened, as the text of a subckt named coch_core_open.

    Every tap that closes the loop is split in two. The original keeps its gate, so each LPF's
    output line carries exactly the load that it carries in the core, but its drain goes to a port
    held_<drain> that the bench holds and reads. A copy of the device on the same drain takes its
    gate from a port open_<gate>, so each LPF's input sees the same device and drain as in the
    core, driven by the bench. g1_p, g1_n and the drains of the loop taps become ports too.
    """
    lines = subckt_lines(text, CORE)
    ports = lines[0].split()[2:]
    body, held, counts = [], [], {gate: 0 for gate in LOOP_TAPS}
    for line in lines[1:-1]:
        words = line.split()
        if len(words) < 6 or words[0][0].lower() != "x" or words[5].lower() != "sg13_lv_pmos":
            body.append(line)
            continue
        drain, gate, source = words[1], words[2], words[3]
        channel = {drain, source}
        if gate not in LOOP_TAPS or "vdda" not in channel:
            body.append(line)
            continue
        other = (channel - {"vdda"}).pop() if len(channel) == 2 else None
        if other not in LOOP_TAPS[gate]:
            body.append(line)
            continue
        counts[gate] += 1
        position = 1 if drain == other else 3
        cut = list(words)
        cut[position] = f"held_{other}"
        cut[3 if position == 1 else 1] = "vdda_cut"
        copy = list(words)
        copy[0] = words[0] + "_open"
        copy[2] = f"open_{gate}"
        body += [" ".join(cut), " ".join(copy)]
        if f"held_{other}" in held:
            raise DeckError(f"two loop taps drain into {other}")
        held.append(f"held_{other}")
    wrong = {gate: count for gate, count in counts.items() if count != TAPS_PER_GATE}
    if wrong:
        raise DeckError(f"expected {TAPS_PER_GATE} loop taps on each of g1 and g2, found {counts}")
    for name in ("g1_p", "g1_n"):
        if name in ports:
            raise DeckError(f"{CORE} already has a port {name}")
    drains = [name[len("held_"):] for name in sorted(held)]
    if drains != LOOP_DRAINS:
        raise DeckError(f"the loop taps drain into {drains}")
    extra = ["g1_p", "g1_n", "open_g1_p", "open_g1_n", "open_g2_p", "open_g2_n", "vdda_cut"] + sorted(held) + drains
    return "\n".join([f".subckt {OPEN_CORE} " + " ".join(ports + extra)] + body + [f".ends {OPEN_CORE}", ""])


LOOP_DRAINS = sorted(set().union(*LOOP_TAPS.values()))


def closed_core(text):
    """coch_core as it is, as the text of a subckt named coch_core_closed.

    g1_p, g1_n and the drains of the loop taps become ports, as in coch_core_open, so that both
    variants name these nodes alike.
    """
    lines = subckt_lines(text, CORE)
    ports = lines[0].split()[2:]
    extra = ["g1_p", "g1_n"] + LOOP_DRAINS
    for name in extra:
        if name in ports:
            raise DeckError(f"{CORE} already has a port {name}")
    return "\n".join([f".subckt {CLOSED_CORE} " + " ".join(ports + extra)] + lines[1:-1] + [f".ends {CLOSED_CORE}", ""])


def open_core_ports(text):
    """Ports of coch_core_open, in order, from its subckt text."""
    return subckt_lines(text, OPEN_CORE)[0].split()[2:]


BLOCKS_DECK = """Model parameters: channel blocks with the resonator loop opened
.include {header}
.include {netlist}
.include {open_core}
.include {root}/benches/lib/inputs.spice
.include {root}/benches/lib/reference.spice
.include {root}/benches/lib/loads.spice
.param power_on = 1
.param bias_on = 1
.param line_mode = 0

* SUPPLIES AND CONTROLS
* vdda feeds the channel's own devices alone; the bench's taps, loads and second envelope sit on vbench.
vdda vdda 0 dc {{vdd}} pwl(0 {{vdd*(1 - power_on)}} 20u {{vdd}})
vbench vbench 0 dc {{vdd}} pwl(0 {{vdd*(1 - power_on)}} 20u {{vdd}})
vddd vddd 0 dc {{vddd}} pwl(0 {{vddd*(1 - power_on)}} 20u {{vddd}})
vhold hold 0 dc {{vdd - 0.45}} pwl(0 {{(vdd - 0.45)*(1 - power_on)}} 20u {{vdd - 0.45}})
von iref_on 0 dc {{bias_on}} pwl(0 {{bias_on*(1 - power_on)}} 20u {{bias_on}})
bbias bias_en 0 v = v(vddd) * {{bias_on}}
vpre pre_en 0 dc 0 pwl(0 0 40u 0 40.02u {{vddd*bias_on}} 162u {{vddd*bias_on}} 162.02u 0)
vd vd 0 dc 0 ac 1

* CHANNEL BLOCKS
.subckt model_blocks vdda vbench vss iref bias_en pre_en inp inn gin_p gin_n
+ iout_p iout_n ienv open_g1_p open_g1_n open_g2_p open_g2_n {held} {holds}
+ env_p env_n ienv2
xctl vdda vss bias_en pre_en act act_b pre pre_b coch_ctl
xbias vdda vss iref act act_b vbp vbn coch_bias
xgm vdda vss inp inn vbp vbn act act_b gin_p gin_n coch_gm
* The settling pass runs the core itself. The small-signal pass runs it with the loop taps split,
* their open lines copying g1 and g2 through a filter of 1e12 s: the operating point is that of the
* closed loop, while the ac analysis sees the loop open.
.if (line_mode == 0)
xcore vdda vss vbp act act_b pre pre_b gin_p gin_n iout_p iout_n g2_p g2_n g1_p g1_n {drains} {closed_core_name}
vopen_g1_p open_g1_p vdda 0
vopen_g1_n open_g1_n vdda 0
vopen_g2_p open_g2_p vdda 0
vopen_g2_n open_g2_n vdda 0
.else
xcore vdda vss vbp act act_b pre pre_b gin_p gin_n iout_p iout_n g2_p g2_n g1_p g1_n
+ open_g1_p open_g1_n open_g2_p open_g2_n vbench {held} {drains} {open_core_name}
{drain_holds}
ebuffer_g1_p buffer_g1_p vss g1_p vss 1
ebuffer_g1_n buffer_g1_n vss g1_n vss 1
ebuffer_g2_p buffer_g2_p vss g2_p vss 1
ebuffer_g2_n buffer_g2_n vss g2_n vss 1
rfilter_g1_p buffer_g1_p filter_g1_p 1
rfilter_g1_n buffer_g1_n filter_g1_n 1
rfilter_g2_p buffer_g2_p filter_g2_p 1
rfilter_g2_n buffer_g2_n filter_g2_n 1
cfilter_g1_p filter_g1_p vss 1e12
cfilter_g1_n filter_g1_n vss 1e12
cfilter_g2_p filter_g2_p vss 1e12
cfilter_g2_n filter_g2_n vss 1e12
eopen_g1_p open_g1_p vss filter_g1_p vss 1
eopen_g1_n open_g1_n vss filter_g1_n vss 1
eopen_g2_p open_g2_p vss filter_g2_p vss 1
eopen_g2_n open_g2_n vss filter_g2_n vss 1
.endif
xenv vdda vss vbp vbn act act_b pre pre_b g2_p g2_n ienv coch_env
* The stepped envelope serves the settling pass alone. Newton did not converge with it in the
* open-loop pass at ss_cold, where its input pair sits at rest while its guess is the stepped state.
.if (line_mode == 0)
xenv2 vbench vss vbp vbn act act_b pre pre_b env_p env_n ienv2 coch_env
.endif
.ends
xdut vdda vbench 0 iref bias_en pre_en inp inn gin_p gin_n iout_p iout_n ienv
+ open_g1_p open_g1_n open_g2_p open_g2_n {held} {holds} env_p env_n ienv2 model_blocks

* TRANSCONDUCTOR LINES
* One finger of each line's 4 pU tap reads a quarter of the line current, so the line carries 1/16
* more gate than in the core.
xread_gin_p read_gin_p gin_p vbench vbench sg13_lv_pmos w=1u l=8u ng=1
xread_gin_n read_gin_n gin_n vbench vbench sg13_lv_pmos w=1u l=8u ng=1
vread_gin_p read_gin_p hold 0
vread_gin_n read_gin_n hold 0

{held_sources}
* one full-scale LPF1 tap on each open g1 line, against which the b taps are counted
xunit_g1_p unit_g1_p open_g1_p vbench vbench sg13_lv_pmos w=0.5u l=4u ng=1
xunit_g1_n unit_g1_n open_g1_n vbench vbench sg13_lv_pmos w=0.5u l=4u ng=1
vunit_g1_p unit_g1_p hold_s2_p 0
vunit_g1_n unit_g1_n hold_s2_n 0

* ENVELOPE STEP
* A second envelope reads a class AB pair from 8 pU diodes at the design Iq2 = 8 Iu, whose difference
* steps from 0 to 2 Iu at 1.5 ms. Copies of the core's own lines stalled the supply ramp. The pair
* stays on in power-down, where a pair at zero current stalled the run in its square root.
venv_step env_step 0 dc 0 pwl(0 0 1.5m 0 1.502m 1)
benv_rest env_rest 0 v = 4e-9 * (temper + 273.15) / 300.15
benv_diff env_diff 0 v = v(env_rest) / 4 * v(env_step)
xenv_p env_p env_p vbench vbench sg13_lv_pmos w=8u l=8u ng=8
xenv_n env_n env_n vbench vbench sg13_lv_pmos w=8u l=8u ng=8
benv_p env_p 0 i = sqrt(v(env_diff) * v(env_diff) / 4 + v(env_rest) * v(env_rest)) + v(env_diff) / 2
benv_n env_n 0 i = sqrt(v(env_diff) * v(env_diff) / 4 + v(env_rest) * v(env_rest)) - v(env_diff) / 2
xread_env_p read_env_p env_p vbench vbench sg13_lv_pmos w=8u l=8u ng=8
xread_env_n read_env_n env_n vbench vbench sg13_lv_pmos w=8u l=8u ng=8
vread_env_p read_env_p hold 0
vread_env_n read_env_n hold 0
vload_e2 ienv2 load_e2 0
xload_e2 load_e2 load_e2 0 0 sg13_lv_nmos w=0.5u l=0.13u

.option method=gear maxord=1 reltol=1e-4
.control
set num_threads=1
set wr_singlescale
option noinit

* SETTLING PASS WITH THE LOOP CLOSED
save i(vdda) i(vload_e) i(vload_e2) i(vread_env_p) i(vread_env_n)
tran 5u {settle_time} 0 1u
let supply = -i(vdda)
let envelope = i(vload_e)
let step_envelope = i(vload_e2)
let step_line = i(vread_env_p) - i(vread_env_n)
wrdata settle.dat supply envelope step_envelope step_line
let last = length(time) - 1
if time[last] < {settle_end}
  echo "error: the settling pass stopped early"
  quit
end
wrnodev settled.ic
shell python3 {root}/benches/lib/settled_deck.py open_loop.cir line_mode=1
shell python3 {root}/model/blocks.py open_loop.cir settled.ic
shell python3 {root}/benches/lib/settled_deck.py powerdown.cir bias_on=0

* OPEN LOOP AT REST
source open_loop.cir
save all
op
if length(v(vdda)) < 1
  echo "error: no operating point with the loop opened"
  quit
end
print i(vread_gin_p) i(vread_gin_n) i(vunit_g1_p) i(vunit_g1_n) {held_currents} i(vload_p) i(vload_n) i(vload_e) > rest.txt

* OPEN-LOOP RESPONSE
ac dec 20 100 10k
let iin = 4 * (i(vread_gin_p) - i(vread_gin_n))
let lpf1 = {lpf1_output}
let lpf2 = i(vload_p) - i(vload_n)
let iin_re = real(iin)
let iin_im = imag(iin)
let lpf1_re = real(lpf1)
let lpf1_im = imag(lpf1)
let lpf2_re = real(lpf2)
let lpf2_im = imag(lpf2)
wrdata response.dat iin_re iin_im lpf1_re lpf1_im lpf2_re lpf2_im

* POWER-DOWN
* The supplies ramp up with the bias and the reference off from every node at 0 V (uic), and the
* current is read 1 to 2 ms later, with second-order Gear as in the power bench's run from 0 V.
* Neither the operating point in power-down nor a start from the settled state converged, and at
* ss_cold neither did the first point of the ramp without uic.
source powerdown.cir
save i(vdda) v(xdut.act)
option maxord=2
tran 5u 2m 0 5u uic
let off_supply = -i(vdda)
let off_act = v(xdut.act)
wrdata powerdown.dat off_supply off_act
.endc
.end
"""

SETTLE_TIME = "3.5m"
SETTLE_END = "3.49m"


def blocks_deck(header, netlist, open_core_path, root, open_core_text):
    """The model bench's block deck around a coch_core_open written to open_core_path."""
    ports = open_core_ports(open_core_text)
    held = [port for port in ports if port.startswith("held_")]
    if len(held) != 2 * TAPS_PER_GATE * 2:
        raise DeckError(f"expected 8 held drains, found {held}")
    drains = [name[len("held_"):] for name in held]
    sources = "\n".join(f"v{name} {name} hold_{drain} 0" for name, drain in zip(held, drains))
    sources += "\n* while settling, every held drain sits at the bench's hold voltage\n.if (line_mode == 0)\n"
    sources += "\n".join(f"vtie_{drain} hold_{drain} hold 0" for drain in drains) + "\n.endif"
    drain_holds = "\n".join(
        f"ebuffer_{drain} buffer_{drain} vss {drain} vss 1\nrfilter_{drain} buffer_{drain} filter_{drain} 1\n"
        f"cfilter_{drain} filter_{drain} vss 1e12\nehold_{drain} hold_{drain} vss filter_{drain} vss 1"
        for drain in drains)
    currents = " ".join(f"i(v{name})" for name in held)
    # b Is as read at the held drains of the b taps: g1_p drives s2_p and k2_n, g1_n drives s2_n and k2_p
    lpf1 = "(i(vheld_s2_p) + i(vheld_k2_n) - i(vheld_s2_n) - i(vheld_k2_p)) / 2"
    return BLOCKS_DECK.format(
        header=header, netlist=netlist, open_core=open_core_path, root=root, held=" ".join(held),
        held_sources="* HELD DRAINS OF THE LOOP TAPS\n" + sources, drains=" ".join(drains),
        holds=" ".join(f"hold_{drain}" for drain in drains),
        drain_holds="* each held drain sits at the voltage of the node that it feeds in the core\n" + drain_holds, held_currents=currents, lpf1_output=lpf1,
        open_core_name=OPEN_CORE, closed_core_name=CLOSED_CORE, settle_time=SETTLE_TIME, settle_end=SETTLE_END)


GM_DECK = """Model parameters: transconductor with its lines loaded as in the core
.include {header}
.include {netlist}
.include {root}/benches/lib/inputs.spice
.include {root}/benches/lib/reference.spice
.param power_on = 0

* SUPPLIES AND CONTROLS
vdda vdda 0 dc {{vdd}}
vbench vbench 0 dc {{vdd}}
vddd vddd 0 dc {{vddd}}
vhold hold 0 dc {{vdd - 0.25}}
von iref_on 0 dc 1
bbias bias_en 0 v = v(vddd)
vpre pre_en 0 dc 0
vd vd 0 dc 0 ac 1

* TRANSCONDUCTOR
xctl vdda 0 bias_en pre_en act act_b pre pre_b coch_ctl
xbias vdda 0 iref act act_b vbp vbn coch_bias
xgm vdda 0 inp inn vbp vbn act act_b gin_p gin_n coch_gm

* CORE LOAD
* Each line carries the core's four 4 pU taps, with their drains near the splitter nodes; one of
* them is read.
xread_gin_p read_gin_p gin_p vbench vbench sg13_lv_pmos w=4u l=8u ng=4
xread_gin_n read_gin_n gin_n vbench vbench sg13_lv_pmos w=4u l=8u ng=4
vread_gin_p read_gin_p hold 0
vread_gin_n read_gin_n hold 0
xload_gin_p hold gin_p vbench vbench sg13_lv_pmos w=12u l=8u ng=12
xload_gin_n hold gin_n vbench vbench sg13_lv_pmos w=12u l=8u ng=12

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
option noinit

* SETTLING PASS
save i(vread_gin_p)
tran 2u 1m
let last = length(time) - 1
if time[last] < 0.99m
  echo "error: the settling pass stopped early"
  quit
end

* TRANSFER AND LINE POLE
save i(vread_gin_p) i(vread_gin_n)
op
print i(vread_gin_p) i(vread_gin_n) > gm_rest.txt
ac dec 20 100 10k
let line = i(vread_gin_p) - i(vread_gin_n)
let line_re = real(line)
let line_im = imag(line)
wrdata gm_ac.dat line_re line_im
dc vd -0.25 0.25 0.002
let transfer = i(vread_gin_p) - i(vread_gin_n)
wrdata transfer.dat transfer
.endc
.end
"""


def gm_deck(header, netlist, root):
    """The model bench's transconductor deck."""
    return GM_DECK.format(header=header, netlist=netlist, root=root)


def settled_guesses(state_text):
    """Guesses for the open-loop pass, from the state at the end of the block deck's settling pass.

    Every node inside xdut but the stepped envelope, which the open-loop pass leaves out, keeps its
    settled value. The buffers, filters, open lines and held drains, which the settling pass does
    not have, take the values of the nodes that they copy.
    """
    guesses = {}
    for line in state_text.splitlines():
        match = re.fullmatch(r"\.ic\s+v\((xdut\.[^)]+)\)\s*=\s*(\S+)", line.strip())
        if match and not match.group(1).startswith("xdut.xenv2."):
            guesses[match.group(1)] = float(match.group(2))
    for node in ["g1_p", "g1_n", "g2_p", "g2_n"] + LOOP_DRAINS:
        if f"xdut.{node}" not in guesses:
            raise DeckError(f"the settled state holds no value for {node}")
        value = guesses[f"xdut.{node}"]
        copy = f"open_{node}" if node.startswith("g") else f"hold_{node}"
        for name in (f"xdut.buffer_{node}", f"xdut.filter_{node}", copy):
            guesses[name] = value
    return [f".nodeset v({name}) = {value:.6g}" for name, value in guesses.items()]


def main(argv=None):
    parser = argparse.ArgumentParser(description="add the settled state as guesses to an open-loop deck")
    parser.add_argument("deck")
    parser.add_argument("state")
    arguments = parser.parse_args(argv)
    guesses = settled_guesses(open(arguments.state).read())
    lines = open(arguments.deck).read().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise SystemExit(f"blocks: {arguments.deck} does not end with .end")
    with open(arguments.deck, "w") as file:
        file.write("\n".join(lines[:-1] + ["* SETTLED STATE"] + guesses + [".end", ""]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
