# Loop bench drifts 6 MHz after the start

In the typical run of the repaired loop bench the whole deck started at 6.0006 GHz, its vctrl
trimmed by two short runs, and the first reference edge was placed on a falling crossing (error
-0.25 ps). Over the next three reference periods the oscillator fell to 5.9934 GHz and stayed
there. The loop, closed from the first edge, met that step of about 6.6 MHz with a phase error
that grew by 5 to 6 ps a cycle, past a quarter of the VCO period by the eighth cycle after the
reference step (-56 ps in the +10 ps run, -75 ps in the -10 ps run). There the sampler's slope
has turned, so the half difference of the two runs stayed near 9-10 ps instead of falling, and
the bench gave no correction, drift or agreement.

## Causes

A 30 ns run of the whole deck with the pump off, every node saved, showed three sources, each
worth megahertz (typical corner, band 8):

- `rshunt=1e8`, set for the divider's operating point, puts 100 Mohm on every node. Through
  vvar's 208 kohm filter and the eight 77 kohm gate resistors it pulls vvar 55 mV low, and the
  regulator's 4 Mohm reference filter 0.11 V low. Started from the oscillator run's averages,
  both drift towards those levels during the run (vvar -3.9 mV in 28 ns).
- The varactors rectify the tank swing. When the kick starts the tank, their channel nodes land
  about 30 mV and their gate nodes a few millivolts from where they settle, and drain back
  through 7.8 kohm into vctrl and through 77 kohm into vvar over 10-20 ns. vctrl fell 8 mV in
  28 ns with the pump off.
- The regulator recovers from the oscillator's load step over some 60 ns (vddvco 40 mV low
  20 ns after the kick), so a 40 ns oscillator run ends before it settles, and the whole deck
  inherits a state that is still moving (vddvco +1.7 mV in 28 ns, with -744 MHz/V of pushing).

## Fix

The bench now shunts only the divider's, detector's, reference buffer's and samplers' nodes,
whose dynamic nodes float while their clocks rest, found from one operating point with a shunt
on every node. The oscillator run is the top level itself with the reference buffer, divider
and detectors left out and their nets held at their resting levels, so every block loads vref,
vvar, the bias lines and vddvco as in the loop. Until the kick, a conductance on the oscillator's
supply draws the running oscillator's extra current, so the regulator starts at its running
load. Short runs from the kick measure how far the varactor nodes and vctrl land from the
filter's capacitor node and vvar, and the whole deck starts them that far back. A run whose
operating point drops its initial conditions (source stepping failed) is refused.

With these, the same 40 ns run of the whole deck with the pump off holds its frequency within
0.4 MHz, vctrl within 0.15 mV and vddvco within 0.4 mV (hand run at tt).

At the slow corner the oscillator run's operating point then failed source stepping, with the
regulator's preload and the varactor nodes' offsets, and ngspice fell back to a pseudo-transient
that ignores every `.ic` line (vctrl 0.24 V instead of 0.45 V). The bench runs such a deck again
with gmin stepping allowed, which kept the initial conditions at slow (vctrl 0.4549 V, vddvco
0.9951 V in a hand check of the same deck), and refuses a run whose operating point still drops
them.
