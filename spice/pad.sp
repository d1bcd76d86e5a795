.subckt pad pad vss
Mclamp pad vss vss vss nmos_lvt l=20n nfin=16 asej=1.472e-14 adej=1.472e-14 psej=9.32e-07 pdej=9.32e-07 $ 16 fins: held off, 0.6 fF at 0.35 V, Ioff 89 nA at ff_hot
* The clamp junction is counted in the 150 fF.
Cp pad vss {149.4f*cp_scale}
.ends
