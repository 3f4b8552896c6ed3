# Whole loop drifts 60 MHz after its start: the tank's common mode and vbn

In the clean-clone CI run of commit c033127 the loop bench at tt trimmed the whole deck to
5.99989 GHz in its 2.3 ns probe, but in the stepped runs the oscillator rose from 6.009 to
6.072 GHz over 66 ns while vctrl stayed near 0.5 V. The phase error slipped about 48 ps a
reference cycle, the ratio read 30.316 and the bench gave no correction.

## Cause

The +10 ps deck of that run was repeated for 30 ns with the core's bias nodes saved (hand run,
2026-12-21 21:04 UTC). Three things were wrong with the state that started the deck:

- The tank nodes had no initial condition. The operating point put the still tank's common mode
  at 0.835 V, while the running tank sits near 0.55 V. After the kick the common mode fell by
  about 0.25 V over 30 ns, and the coupling capacitors dragged the NMOS gates 60-70 mV below vbn.
- vbn was taken from the oscillator run's average, which that run's own start had already pulled
  15 mV low. The gates then pulled it a further 56 mV down in 27 ns. vbn leaves its filter (104 kohm
  and 5.4 pF, twice) only over microseconds, and the frequency moves about 1.3 GHz/V with it.
- The tank's common-mode loop slews its PMOS gate line (vbp, 1.9 pF) at 2 to 4 mV/ns. The
  oscillator run's 30 ns average caught vbp part way, and the stepped runs went on slewing it.

## Fix

The loop bench now starts the whole deck as follows (`benches/loop.py`, `slow_state`):
- The tank nodes take their running averages.
- vbn and vvar start at the levels that their sources set, because no current flows in their
  filters once the oscillator runs.
- Every node that a core resistor ties to a bias line (core gates, varactor gates and channels)
  starts where it lands on its line after the kick.
- Two short starts from the operating point give vbp's slope at two levels. The oscillator run
  starts vbp where a secant through them says it stands still.
- Every run holds vbn at its source's level through 100 ohm while the tank settles. The
  oscillator run holds it throughout. The whole deck lets it go between 10 and 14 ns, before the
  step.

The same 30 ns check of the whole deck with no reference edge (hand run at tt, band 10, tail 0,
2026-12-21 22:00 UTC) then moved from 5.998 to 5.9953 GHz. The frequency changed by less than
0.1 MHz over the last 10 ns, and vbn moved 1.2 mV in 30 ns.

The hold is a start-up aid of the bench and stands in for no block. In the chip, the same charge
reaches vbn whenever the tank's common mode moves: when the core starts, or when the band or tail
code changes. vbn then relaxes over microseconds. The pending item `vbn_settling` covers this.
