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
