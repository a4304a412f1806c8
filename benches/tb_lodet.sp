Hinrex lodet bench: the LO-activity flag
vdd vdd 0 {vdd}
ven en 0 {vdd}
.param tlo = {1 / flo}
.param lsk = {2 * 1.0986 / (2 * 3.14159265 * flo * 30p)}
.param tstop_run = 100n
bloip loip 0 v = time < {tstop_run} ? {vdd} / 2 * (1 + tanh({lsk} * sin(2 * pi * {flo} * time))) : {vdd}
bloqp loqp 0 v = time < {tstop_run} ? {vdd} / 2 * (1 + tanh({lsk} * sin(2 * pi * {flo} * time - pi / 2))) : {vdd}
bloin loin 0 v = time < {tstop_run} ? {vdd} / 2 * (1 + tanh({lsk} * sin(2 * pi * {flo} * time - pi))) : 0
bloqn loqn 0 v = time < {tstop_run} ? {vdd} / 2 * (1 + tanh({lsk} * sin(2 * pi * {flo} * time - 3 * pi / 2))) : 0
x1 loip loin loqp loqn en gip gqp gin gqn lo_ok vdd 0 lodrv
* switch gate loads (mixer 96 um switches ~ 0.15 pF)
cgi gip 0 150f
cgq gqp 0 150f
cgn gin 0 150f
cgqn gqn 0 150f
.options method=gear reltol=1e-2
.control
set num_threads=1
tran 5p 200n 0 10p
meas tran t_up when v(lo_ok)=0.6 rise=1
meas tran t_dn when v(lo_ok)=0.6 fall=1
let lo_mid = v(lo_ok)[length(v(lo_ok))/2]
meas tran vmin_run min v(lo_ok) from=40n to=95n
meas tran vmax_held max v(lo_ok) from=170n to=200n
.endc
.end
