* The whole macro (hinrex: transistors plus the sequencer's RTL through d_cosim with Verilator),
* with its pins on the bench nets of env.inc; en is driven by the deck (source ven on net en).
* The deck defines the model seq_rtl (d_cosim of $ROOT/build/seq/seq_cosim.so, built by make seq).
xdut rfin loip loin loqp loqn fbi2 fbi1 fbi0 fbq2 fbq1 fbq0 en clk40
+ outip outin outqp outqn ready vdd 0 hinrex
