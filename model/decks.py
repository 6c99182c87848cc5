from pathlib import Path

from model.netlist import wire_loads

MACRO = Path(__file__).resolve().parents[1] / "cir" / "tap_analog.spice"

LEVELS = [0.2, 0.3, 0.7, 1.0, 1.2, 1.3, 1.4]
SETTLE_LEVELS = [0.3, 0.7, 1.0, 1.3]
NOISE_LEVELS = [0.3, 0.9, 1.3]
CLOADS = [10e-12, 30e-12]
WINDOW_FAST = 3e-6
EDGE = 10e-9
SOURCE = 10e3

# the settle bench's steps: 0.3 to 1.3 V and back, then through the handover
STEPS = [0.3, 1.3, 0.3, 0.7, 1.0, 1.3, 1.0, 0.7, 0.3]


def wires():
    return "\n".join(f"{name} {net} 0 {value}" for name, net, value in wire_loads(MACRO))


def top(title, header, netlist, fast, cload=10e-12, loop="closed", switches="decoder"):
    """the ip from the listed cells alone: decoder, mux, core and pad with the macro's wire loads;
    with switches="pins" the mux's on0 to on3 come from pin drivers instead of the decoder"""
    vinn = "vinn" if loop == "open" else "out"
    on = "on0 on1 on2 on3" if switches == "decoder" else "dec0 dec1 dec2 dec3"
    return f"""kansa-tap model, {title}
.include {header}
.include {netlist}
.param fast={fast} cload={cload:g}

vdd vdd 0 {{vdd}}
vddb vddb 0 {{vdd}}
vsel0 sel0_drive 0 0
vsel1 sel1_drive 0 0
vfast fast_drive 0 {{fast*vdd}}
vpd pd_drive 0 0
vchop chop_drive 0 0
xbuf_sel0 sel0_drive 0 0 vddb vddb sel0 sky130_fd_sc_hd__buf_2
xbuf_sel1 sel1_drive 0 0 vddb vddb sel1 sky130_fd_sc_hd__buf_2
xbuf_fast fast_drive 0 0 vddb vddb fast sky130_fd_sc_hd__buf_2
xbuf_pd pd_drive 0 0 vddb vddb pd sky130_fd_sc_hd__buf_2
xbuf_chop chop_drive 0 0 vddb vddb chop sky130_fd_sc_hd__buf_2

xcontrol sel0 sel1 fast pd chop clk {on} run boost en ch chb vdd 0 tap_control
xosc en osc_bias clk vdd 0 tap_osc
xmux in0 in1 in2 in3 on0 on1 on2 on3 vin vdd 0 tap_mux
xcore vin {vinn} out run boost ch chb osc_bias vdd 0 tap_core
vpadm out outp 0
xpad outp pad vdd 0 tap_pad
cpad pad 0 {{cload}}

* wiring between the blocks, as in the macro's schematic
{wires()}

vidle idle 0 0.9
ridle1 idle in1 10k
ridle2 idle in2 10k
ridle3 idle in3 10k
"""


def levels_loop(levels, body):
    values = " ".join(f"{level:g}" for level in levels)
    return f"""let levels = vector({len(levels)})
compose levels values {values}
let index = 0
while index < {len(levels)}
  let level = levels[index]
  alter vsrc dc = level
  if index < 10
    set tag = "0$&index"
  else
    set tag = "$&index"
  end
{body}
  let index = index + 1
end
"""


def complex_columns(stem, columns):
    """let lines for the real and imaginary part of each (name, expression), and their wrdata"""
    lines = []
    for name, expression in columns:
        lines += [f"  let {name}_re = real({expression})", f"  let {name}_im = imag({expression})"]
    names = " ".join(f"{name}_{part}" for name, _ in columns for part in ("re", "im"))
    lines.append(f"  wrdata {stem}_{{$tag}}.dat {names}")
    return "\n".join(lines)


def stage(header, netlist, fast, levels=None):
    """small-signal runs with the loop open at vinn for ac and closed for dc

    m1: drive and out held at ac ground, vinn driven: the first stage's gm as the loop sees it,
        with vinp moved a little through the pairs by its source resistance
    m2: drive driven, out held: the output stage's gm and the compensation branch
    m3: out driven, drive held: the output node and the pad branch
    """
    body = "\n".join([
        "  op",
        "  wrdata op_{$tag}.dat v(vin) v(out) v(xcore.drive)",
        "  alter vinj ac = 1",
        "  ac dec 10 1k 1g",
        complex_columns("m1", [("gm", "i(vsd)")]),
        "  alter vinj ac = 0",
        "  alter vsd ac = 1",
        "  ac dec 10 1k 1g",
        complex_columns("m2", [("ydd", "-i(vsd)"), ("yod", "i(vso)")]),
        "  alter vsd ac = 0",
        "  alter vso ac = 1",
        "  ac dec 10 1k 1g",
        complex_columns("m3", [("yoo", "-i(vso)"), ("yc", "i(vsd)"), ("ypad", "i(vpadm)")]),
        "  alter vso ac = 0",
        "  destroy all",
    ])
    return top("stage runs", header, netlist, fast, loop="open") + f"""
vsrc src 0 dc 0.9
rsrc src in0 10k

* dc loop closed through lbreak, ac loop open at vinn
lbreak out vinn 1g
cbreak vinn inj 1
vinj inj 0 dc 0 ac 0

* ac shorts at drive and out, each with a source that can drive it
cshort_drive xcore.drive sd 1
vsd sd 0 dc 0 ac 0
cshort_out out so 1
vso so 0 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{levels_loop(levels or LEVELS, body)}
.endc
.end
"""


def slew(header, netlist):
    """first-stage output current at +-0.3 V of input difference, with drive and out held at
    their balanced levels, and the output stage's sink current with its pmos off"""
    body = """  alter rforce = 1e12
  alter rhold = 1e12
  op
  let balanced = v(xcore.drive)
  echo "balanced_{$tag} = $&balanced"
  alter vforce dc = balanced
  alter vhold dc = level
  alter rforce = 1e-3
  alter rhold = 1e-3
  let up = level + 0.3
  alter vsrc dc = up
  op
  let rise = -i(vforce)
  echo "rise_{$tag} = $&rise"
  let down = level - 0.3
  alter vsrc dc = down
  op
  let fall = i(vforce)
  echo "fall_{$tag} = $&fall"
  alter vsrc dc = level
  alter vforce dc = vdd
  op
  let sink = -i(vhold)
  echo "sink_{$tag} = $&sink"
  destroy all"""
    return top("slew currents", header, netlist, 1, loop="open") + f"""
vsrc src 0 dc 0.9
rsrc src in0 10k
lbreak out vinn 1g

* holds, open until the loop has found its balance
vhold hold 0 0.9
rhold hold vinn 1e12
vforce force 0 0
rforce force xcore.drive 1e12

.control
set num_threads=1
{levels_loop(SETTLE_LEVELS, body)}
.endc
.end
"""


def follower(header, netlist):
    """the closed-loop follower in fast mode: the input network's response at vin and at in0,
    and the input-referred noise"""
    transfer = """  ac dec 10 1k 1g
  let src_re = real(i(vsrc))
  let src_im = imag(i(vsrc))
  let in0_re = real(v(in0))
  let in0_im = imag(v(in0))
  let vin_re = real(v(vin))
  let vin_im = imag(v(vin))
  wrdata input_{$tag}.dat src_re src_im in0_re in0_im vin_re vin_im
  destroy all"""
    noise = """  noise v(pad) vsrc dec 10 1 10meg
  setplot previous
  let density = inoise_spectrum
  wrdata noise_{$tag}.dat density
  destroy all"""
    return top("follower runs", header, netlist, 1) + f"""
* the source resistor is noiseless, so the noise is the ip's own
vsrc src 0 dc 0.9 ac 1
rsrc src in0 10k noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{levels_loop(SETTLE_LEVELS, transfer)}
{levels_loop(NOISE_LEVELS, noise)}
.endc
.end
"""



def settle(header, netlist):
    """the transistors' own settling over the settle bench's steps, fast mode"""
    corners = []
    for number, level in enumerate(STEPS):
        if number:
            corners.append(f"+ {{{number}*window}} {STEPS[number - 1]:g} "
                           f"{{{number}*window+edge}} {level:g}")
    steps = "\n".join(corners)
    return top("settling", header, netlist, 1) + f"""
.param window={WINDOW_FAST:g} edge={EDGE:g}
vsrc src 0 pwl(0 {STEPS[0]:g}
{steps})
rsrc src in0 10k
vwindow window_node 0 {{window}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let tstop = {len(STEPS)}*v(window_node)
let tmax = v(window_node)/1000
save src pad
tran 1n $&tstop 0 $&tmax
wrdata settle.dat src pad
.endc
.end
"""


def charge(header, netlist):
    """channel 0 opened with no other channel on, so the charge that its switch releases stays
    on vin, loaded by the running follower"""
    body = """  tran 0.1n 35n
  meas tran before find v(vin) at=9n
  meas tran after find v(vin) at=30n
  let released = after - before
  echo "released_{$tag} = $&released"
  destroy all"""
    return top("released charge", header, netlist, 1, switches="pins") + f"""
vsrc src 0 dc 0.9
rsrc src in0 10k
von0 on0_drive 0 pwl(0 {{vdd}} 10n {{vdd}} 10.1n 0)
von_off on_off 0 0
xbuf_on0 on0_drive 0 0 vddb vddb on0 sky130_fd_sc_hd__buf_2
xbuf_on1 on_off 0 0 vddb vddb on1 sky130_fd_sc_hd__buf_2
xbuf_on2 on_off 0 0 vddb vddb on2 sky130_fd_sc_hd__buf_2
xbuf_on3 on_off 0 0 vddb vddb on3 sky130_fd_sc_hd__buf_2

.control
set num_threads=1
{levels_loop(SETTLE_LEVELS, body)}
.endc
.end
"""
