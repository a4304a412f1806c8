* mixer: 25% quadrature passive mixer with node-M capacitors
.subckt mixer rf gip gqp gin gqn mip mqp min mqn pd vss
* switch quad and pull-downs (cells/mixsw.spice), C_M arrays (cells/cmarr.spice): drawn apart
XSW rf gip gqp gin gqn mip mqp min mqn pd vss mixsw
XCM mip mqp min mqn vss cmarr
.ends mixer
