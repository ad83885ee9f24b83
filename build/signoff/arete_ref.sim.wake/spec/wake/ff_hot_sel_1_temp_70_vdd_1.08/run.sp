* run at ff, 1.08 V, 70 C, res bcs, cap bcs, hbt bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ff
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 method=gear reltol=1e-4
.temp 70
.param vdd=1.08
.param sel=1
.include cells.spice
.param vdd=1.2 sel=0
.subckt arete_ref vdd vss en sel vref
xcore vdd vss en sel vref gn gn vdd arete_ref_core
.ends arete_ref
.subckt arete_ref_core vdd vss en sel vref go gn vdd_start
xptat vdd vss pg pcas ncas ng ptat_gen
xntc vdd vss pg pcas ng go gn vbe vr2 ntc_gen
xsum vdd vss pg pcas gn sel vref sum_out
xstart vdd_start vss en pg ng gn vr2 startup
xoff vdd vss en pg pcas ncas ng gn vref pwrdn
.ends arete_ref_core
vsup vdd 0 dc {vdd}
ven en_src 0 dc {vdd} pulse(0 {vdd} 20u 1u 1u 1 2)
ren en_src en 10k
esel sel_src 0 vdd 0 {sel}
rsel sel_src sel 10k
xdut vdd 0 en sel vref arete_ref
cload vref 0 1p
.nodeset v(xdut.xcore.pg)={vdd-0.45} v(xdut.gn)={vdd-0.45} v(xdut.xcore.ng)=0.2
.nodeset v(xdut.xcore.vbe)=0.65 v(xdut.xcore.pcas)={vdd-0.75} v(xdut.xcore.ncas)=0.75 v(xdut.xcore.vr2)=0.62
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
op
let vr1 = v(xdut.xcore.xptat.ns)
echo "vref_dc = $&v(vref)" > wake_op.txt
echo "vr1_dc = $&vr1" >> wake_op.txt
save vref en vdd xdut.xcore.xptat.ns
tran 0.2u 460u 0 0.5u
let vr1 = v(xdut.xcore.xptat.ns)
wrdata wake.dat vref en vdd vr1
.endc
.param vdd=1.08
.param sel=1
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
