* behavioural loop: ideal line, detector, reshaper and pump around the kit capacitor value
* development deck only; the product and its benches never include it

.param vdd=1.8 tref=6.25n icp=30u cloop=1.82p tmask=130p treset=170p
.param stage0=781.25p slope=0.5n vlock=0.75

vdd vdd 0 {vdd}
vref ref 0 pulse(0 {vdd} 1n 50p 50p {tref/2-50p} {tref})

* line: eight stages, each an rc whose time constant follows vctrl, then a sharp comparator
.subckt stage in out vctrl vdd
.param c=10f
b_r rc 0 i={(v(rc)-v(in))*c/max(20p,(stage0+slope*(vlock-v(vctrl)))/0.693)}
c_r rc 0 {c}
b_out out 0 v={v(vdd)/2*(1+tanh((v(rc)-v(vdd)/2)*40))}
.ends
xs1 ref ph1 vctrl vdd stage
xs2 ph1 ph2 vctrl vdd stage
xs3 ph2 ph3 vctrl vdd stage
xs4 ph3 ph4 vctrl vdd stage
xs5 ph4 ph5 vctrl vdd stage
xs6 ph5 ph6 vctrl vdd stage
xs7 ph6 ph7 vctrl vdd stage
xs8 ph7 ph8 vctrl vdd stage

* detector: reference from edge n+1 on, feedback from edge n
.model to_digital adc_bridge(in_low=0.8 in_high=1.0)
.model to_analog dac_bridge(out_low=0 out_high=1.8)
.model flop d_dff(clk_delay=20p set_delay=20p reset_delay=20p)
.model and2 d_and(rise_delay=20p fall_delay=20p)
.model reset_path d_and(rise_delay={treset} fall_delay={treset})
.model mask d_inverter(rise_delay={tmask} fall_delay={tmask})
.model pass d_buffer(rise_delay={tmask} fall_delay={tmask})
.model hold_one d_pullup
venable enable 0 pwl(0 0 4n 0 4.05n {vdd})
aadc [ref ph8 enable bypass] [dref dfb denable dbypass] to_digital
aone one hold_one
arefgate [dref denable] drefg and2
aup one drefg null reset dup nup flop
adn one dfb null reset ddn ndn flop
areset [dup ddn] reset reset_path

* reshaper: a late pulse is masked after tmask, bypass holds the mask high
amask_dn ddn dmask_dn_raw mask
amask_up dup dmask_up_raw mask
abyp [dmask_dn_raw dbypass] dmask_dn or2
abyp2 [dmask_up_raw dbypass] dmask_up or2
.model or2 d_or(rise_delay=1p fall_delay=1p)
arup [dup dmask_dn] drup and2
ardn [ddn dmask_up] drdn and2
adac [drup drdn] [rup rdn] to_analog

* pump into the loop capacitor
vbypass bypass 0 0
b_pump 0 vctrl i={icp*(v(rup)-v(rdn))/vdd}
cloop vctrl 0 {cloop}
.ic v(vctrl)={vlock+0.3}

.control
tran 5p 1.2u 0 10p
meas tran e_first trig v(ph8) val=0.9 rise=2 targ v(ref) val=0.9 rise=3
meas tran e_last trig v(ph8) val=0.9 rise=180 targ v(ref) val=0.9 rise=181
meas tran vctrl_end find v(vctrl) at=1.19u
alter vbypass dc=1.8
tran 5p 1.2u 0 10p
meas tran e_first_bypass trig v(ph8) val=0.9 rise=2 targ v(ref) val=0.9 rise=3
meas tran e_last_bypass trig v(ph8) val=0.9 rise=180 targ v(ref) val=0.9 rise=181
.endc
.end
