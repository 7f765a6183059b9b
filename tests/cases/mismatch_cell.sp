* A small cell for the mismatch sampler's tests: a mirror and an inverter, with the line
* forms that the project's cells use (comments after ' ; ', m and nf, an indented device,
* route loads, comment lines that start with N after the star).
.subckt mirror_case VDD VSS NB IOUT IN OUT
Nref NB NB VSS VSS nmos_lvt L=1u nfin=40 ; diode, 10 uA: 40 fins at 0.25 uA a fin
Nout IOUT NB VSS VSS nmos_lvt L=1u nfin=40 m=2 ; 20 uA copy: m=2 of the diode
Nfold IOUT NB VSS VSS nmos_lvt L=80n nfin=4 nf=2 ; fingers: 8 fins at 80 nm
  Ninv OUT IN VSS VSS nmos_lvt L=20n nfin=2 ; indented line, still a device
Npinv OUT IN VDD VDD pmos_lvt L=20n nfin=2
* Nghost OUT IN VSS VSS nmos_lvt L=20n nfin=2 ; commented out: no delvtrand
R1 IOUT OUT {1k*rscale}
Cw_out OUT VSS {0.15f*wireload*cscale}
.ends mirror_case
