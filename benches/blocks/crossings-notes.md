## Misses and notes (hand-written: benches/blocks/crossings-notes.md)

- **TC window, sf with high resistors: missed.** The zero-slope code must
  lie in 1..30, unclamped, at every process corner with the resistors at
  both extremes, with room for mismatch (architecture, "The TC window at
  every process corner"). `tcwin` puts it at 0.89 at sf_highres (the trim
  clamps at code 1 there) and at 29.98 at fs_lowres, inside but with no
  room for mismatch; the other eight corners lie between 5.5 and 25.3.
  Every TC step is at most 14.92 ppm/°C a code. Reason: the skew corners
  move the nfet_01v8 threshold by ±27 mV (±15 mV at ss and ff), and the
  triode's zero-TC gate voltage follows it; the zero's spread over the ten
  corners needs the whole 30-code window at the step limit. Attempts and
  analysis: docs/attempts/tc-window-skew.md; pending as `tc-window-skew`.
- `tcwin`'s `peak_code` and `top_to_peak` look past the window (codes above
  31 are the probe's, not the string's): at sf_highres the TC still rises
  at code 31, by 0.70 ppm/°C a code.
- The loop benches: `core_loop` (the locked row's bench, the drawn core
  extracted, bias and the strings as its schematic fixtures) 71.4–73.1° at
  the three sign-off corners; `loop_real` (the macro's core with every leaf
  extracted): worst of each corner 71.4–74.1° at five corners.
- This run (`make crossings` at commit 7158593; wherever a block config holds
  bias, magdac or tcdac, it is extracted from its own layout) moved
  the TC window by at most 0.01 code against the run with the strings as
  schematics: sf_highres 0.891, fs_lowres 29.98, steps at most 14.92 ppm/°C.
