Blocks and their ports
======================

Every analog block is one hand-written SPICE subcircuit in ``analog/``, named as the file.
``analog/pll.sp`` joins them. The tables below are the contract between blocks: a block may
be redesigned freely inside, but its ports, their order and their levels change only here.

Supplies and levels
-------------------

========= ================================================================
net       meaning
========= ================================================================
vcc       2.5 V CML supply (2.375 to 2.625 V over corners)
vddl      1.2 V CMOS supply (1.14 to 1.26 V)
vss       ground and substrate
========= ================================================================

CML signals are differential pairs ``NAMEp NAMEn``. A CML output is taken at the collectors of
a resistor-loaded pair: its high level is within 60 mV of vcc and its single-ended swing is
250 to 400 mV at every corner. A CML input accepts that level directly; a block that needs its
input lower puts its own emitter followers behind the port.

CMOS signals and code inputs swing 0 to vddl. Code inputs are driven by kit standard cells
(``sg13g2_buf_1`` on vddl) in the loop and in every bench. Control inputs are active high.

Each block that draws tail current has a port ``ib``. The bias block sources 100 uA into it
from vcc at 27 C (PTAT plus constant), and the block sinks it in its own diode-connected
sg13_hv_nmos to vss, mirroring from there. The voltage at ``ib`` is the consumer's
gate-source voltage; the bias block's output compliance covers 0.4 V to vcc - 0.6 V.

``pd`` is power-down: 1 turns the block's tails off. In the loop it is held at 0.

Ports
-----

========== ========================================================================== ===========
block      ports, in order                                                          budget
========== ========================================================================== ===========
bias       vcc vss pd ibdco ibbuf ibpre ibdl ibdet ibmux ibc2c ibpd                  0.6 mA
dco        vcc vddl vss pd ib band0..band5 fine0..fine9 outp outn                    5 mA
outbuf     vcc vss pd ib inp inn outp outn                                          4 mA
prescaler  vcc vss pd ib inp inn outp outn                                          2.5 mA
dline      vcc vddl vss pd ib inp inn dlc0 dlc1 dlf0..dlf9 t0p t0n .. t8p t8n        4 mA
dldet      vcc vddl vss pd ib t0p t0n t6p t6n t8p t8n late guard                     0.9 mA
pmux       vcc vddl vss pd ib hold tsel0 tsel1 tsel2 bwd t0p t0n .. t7p t7n outp outn 2 mA
c2c        vcc vddl vss ib inp inn out                                              0.5 mA
counter    vddl vss clk rst n0 n1 n2 n3 cin div adv                                  1 mA (vddl)
accum      vddl vss clk rst npi0 npi1 npi2 tsel0 tsel1 tsel2 bwd                     (vddl)
fcount     vddl vss clk en clr q0..q9                                                (vddl)
pd         vcc vddl vss pd ib ref div early                                         0.8 mA
========== ========================================================================== ===========

Codes are binary, bit 0 the least significant. Port meanings that the names leave open:

- dco: a higher band or fine code gives a higher frequency.
- dline: a higher coarse (``dlc``) or fine (``dlf``) code gives a longer span from t0 to t8.
- dldet: ``late`` is 1 when t0 rises before t8 (an arbiter, read at t6's falling edge), which is
  t0 sampled at t8's rising edge for spans between 2/3 and 4/3 Tpre; ``guard`` is t0 sampled at
  the rising edge of t6; both as CMOS levels held until the next sample.
- pmux: ``hold`` clears the select to t0 at once and keeps it there. Released, the one-hot
  select walks one tap per prescaler cycle toward the target ``tsel`` round the ring of eight
  taps: forward (t7 to t0 like any other step) while ``bwd`` is low, backward while it is
  high. The position is a 4-bit Johnson code, so every step changes one latch. The mux output
  itself clocks the walk: a new ``tsel`` is taken in the output's next low half.
- counter: divides ``clk`` by Ndiv + ``cin`` (Ndiv from ``n0..n3``, 7 to 15; ``cin`` is the
  accumulator's ``bwd``, one more count for a backward walk). ``rst`` holds
  it, with ``div`` low, and its release is taken at a ``clk`` edge. ``div`` is high for about
  half of each cycle. ``adv`` is high in the low half of the ``clk`` period two before each
  rising ``div`` edge; its falling edge clocks the accumulator.
- accum: at each falling edge of its ``clk`` (the counter's ``adv``), ``tsel`` += Npi mod 8.
  ``bwd`` is Npi >= 5, decoded, not registered: the walk goes back 8 - Npi taps and the count
  is Ndiv + 1. A forward walk crosses t7 to t0 exactly when the sum carries and a backward one
  crosses t0 to t7 exactly when it does not, so the count needs no carry and count + walk is
  Ndiv x 8 + Npi eighths every cycle. ``rst`` sets ``tsel`` to 0.
- fcount: counts rising ``clk`` edges while ``en`` is 1, holds while 0, and ``clr``, with
  ``en`` low, sets it to 0. Ten bits, so the largest band-search count (about 350 in 0.2 us) never wraps.
- pd: ``early`` is 1 when the divider edge came before the reference edge; it is retimed
  so that the logic reads it at the next reference edge.
