matched pi attenuator, 6 dB, for the noise figure and S-parameter code
.param loss_db=6
.param k='pow(10, loss_db/20)'
.param rshunt='50*(k+1)/(k-1)'
.param rseries='50*(k*k-1)/(2*k)'
.param body_dtemp=0

* S-parameter ports
vport1 p1 0 dc 0 ac 1 portnum 1 z0 50
xs1 p1 p2 pad
vport2 p2 0 dc 0 ac 0 portnum 2 z0 50

* noise bench: source at 290 K, load without noise
vsource src 0 dc 0 ac 1
rsource src nin 50 dtemp=0
xn1 nin nout pad
rload nout 0 50 noisy=0

.subckt pad a b
r1 a 0 {rshunt} dtemp={body_dtemp}
r2 a b {rseries} dtemp={body_dtemp}
r3 b 0 {rshunt} dtemp={body_dtemp}
.ends pad

.temp 16.85
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
sp lin 11 10g 110g
wrdata sparam.txt S_1_1 S_2_1 S_1_2 S_2_2
noise v(nout) vsource lin 11 10g 110g
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
