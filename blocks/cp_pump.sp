* cp_pump: the multiplier's charge pump. 20 uA sourced into vctrl while UP is active (upb low) and
* 20 uA sunk while DN is active (dnb low); switches on the output side of stacked current sources.
* Both currents come from the 10 uA ib input, which ends here in a stacked diode-connected NMOS; its
* gate is also cp_vco's bias mirror input (cp_mult wires both to ib). While en is low, an NMOS holds vctrl at vss
* (the filter discharged: a cold start on the next enable).
* Ports: en (in, 0/vdd)  upb dnb (in, 0/vdd, active low, from cp_pfd)  ib (in, 10 uA sourced into the
*        pin by cgm_bias; pin at about 0.3 V)  vctrl (out, loop filter node)  vdd vss
* Budget (flaxlock architecture, Blocks: cp_mult): UP and DN within 5 % of each other over vctrl
* 0.15-0.5 V at every corner, so that the static phase offset (mismatch x reset pulse) stays well
* inside the lock detector's 50 ps window. Bench: benches/blocks/cp_mult.sp.
.subckt cp_pump en upb dnb ib vctrl vdd vss
Nib1 ib ib nib vss nmos_rvt nfin=8        $ ib diode, upper: 8+8 fins stacked for 42 nm length (output resistance of the copies)
Nib2 nib ib vss vss nmos_rvt nfin=8       $ ib diode, lower
Nbp1 vbp ib nb1 vss nmos_rvt nfin=8       $ 1:1 copy of ib into the PMOS diode
Nbp2 nb1 ib vss vss nmos_rvt nfin=8       $ lower device of that copy
Npd1 vbp vbp np1 vdd pmos_rvt nfin=8      $ PMOS diode, stacked like the UP source
Npd2 np1 vbp vdd vdd pmos_rvt nfin=8      $ PMOS diode, upper
Nus2 us2 vbp vdd vdd pmos_rvt nfin=16     $ UP source, 2 x the diode: 20 uA
Nus1 us1 vbp us2 vdd pmos_rvt nfin=16     $ UP source, stacked for output resistance (UP within 5 % up to vctrl = 0.5 V)
Nusw vctrl upb us1 vdd pmos_lvt nfin=8    $ UP switch, lvt: small drop, fast on the 100 ps PFD pulse
Ndi1 dn dnb vdd vdd pmos_rvt nfin=1       $ DN = not dnb
Ndi2 dn dnb vss vss nmos_rvt nfin=1       $ DN = not dnb
Ndsw vctrl dn ds1 vss nmos_lvt nfin=8     $ DN switch, lvt: keeps the sink in saturation down to vctrl = 0.15 V
Nds1 ds1 ib ds2 vss nmos_rvt nfin=16      $ DN sink, 2 x the diode: 20 uA
Nds2 ds2 ib vss vss nmos_rvt nfin=16      $ DN sink, lower
Nen1 enb en vdd vdd pmos_rvt nfin=1       $ enable inverter
Nen2 enb en vss vss nmos_rvt nfin=1       $ enable inverter
Ndis vctrl enb vss vss nmos_rvt nfin=2    $ discharges the loop filter while en is low
Cib ib vss {0.5p*cfac}                    $ ib decoupling: holds the bias gates against the switches' kickback
Cbp vbp vdd {0.5p*cfac}                   $ PMOS bias decoupling, to vdd (holds the sources' Vsg)
Cw_nib nib vss {cw}   $ local wire load
Cw_vbp vbp vss {cw}   $ local wire load
Cw_nb1 nb1 vss {cw}   $ local wire load
Cw_np1 np1 vss {cw}   $ local wire load
Cw_us2 us2 vss {cw}   $ local wire load
Cw_us1 us1 vss {cw}   $ local wire load
Cw_dn dn vss {cw}     $ local wire load
Cw_ds1 ds1 vss {cw}   $ local wire load
Cw_ds2 ds2 vss {cw}   $ local wire load
Cw_enb enb vss {cw}   $ local wire load
.ends cp_pump
