# Kit and tool notes learned here

Facts met while drawing and simulating this project (in addition to the workplace's kit notes).

- IHP PCells: for ptap1/ntap1, `w` is the x size; the MOS PCells draw no gate contact; narrow
  "dog-bone" devices start their Metal1 strips 0.02 um inside (doc/blocks/layout.md).
- The KLayout DRC deck checks MIM.g: at most 5625 um2 for one MIM device (a 75 um square); larger
  capacitors are split into units (the LNTA's C_N: two 58 um squares).
- Magic counts a device's drain and source finger metal as wiring capacitance (CELL.wiring_fF).
- An ngspice `.param` named `sin` clashes with the function and breaks every expression that uses it.
- ngspice's control-language `source FILE` runs a file's `.control` section on the vectors of the
  current plot (the settled-state check, `benches/lib/settled.ctl`); it loads the file's (empty)
  circuit, so it comes after the last analysis of a deck.
- `signoff sim ... --at NAME=VALUE` refuses a parameter that the deck never uses, and `--samples`
  takes 0 or 2 and more.
- A drawn cell with no substrate tie of its own (the C_M array, cmarr) extracts its substrate as a
  net of its own, `untied_substrate` (0.58 pF to vss there): give every cell that is simulated alone
  its own tie.
- Magic extracts a multi-finger MOS one instance a finger (X0, X1, ...); after `make extract` each
  device is one instance XM0, XM1, ...: a .noise contribution is read as
  `onoise_n.XINST.xmN.nsg13_lv_nmos`, summed over the cell's devices (benches/noise.sp).
- An ngspice vector made in one analysis's plot is gone after the next analysis: carry a value over
  in a `set` variable (`set a = "$&v"`), as the benches do.
- A ngspice `.include` inside an included file resolves relative to that file's folder.
- Magic writes a drawn multi-finger MOS as one device a finger; the sg13_lv model's outer fringe is
  `cfrw = 2e-16 / ng`, so finger by finger a device carries every finger's fringe (the LNTA's MN: 149
  against 98 fF of gate capacitance merged; `fingers` block bench). Simulate the extraction with the
  fingers merged (`make extract`), which is also 30 % cheaper.
- signoff's `signoff extract CONFIG CELL` writes the project's own netlist when the configuration
  names one (`extracted = ...`): extract from the cell's own configuration.
- ngspice: `stop when v(x) > a` ends a transient early and `resume` goes on; `delete all` drops the
  condition (the saved vectors stay bound to the running plot). `linearize` after such a stop runs to
  the analysis' tstop: take the simulator's own points instead.
- Time in the closed-loop decks (rx, tt, 2.4 GHz, `rusage`): 92 % device loading, 5.5 Newton
  iterations a 25 ps step; KLU 11 % less, the XSPICE quantizers about 8 %.
