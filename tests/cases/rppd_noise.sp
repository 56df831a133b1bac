Kit rppd resistor, thermal noise against 4kTR
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
Iin 0 a dc 0 ac 1
XR1 a 0 0 rppd w=1u l=4u

.control
foreach celsius -40 27 105
  option temp=$celsius
  ac lin 3 1e6 1e9
  wrdata rppd_impedance_{$celsius}.txt v(a)
  noise v(a) Iin lin 3 1e6 1e9
  * noise leaves the integrated plot current, so step back to the spectrum
  setplot previous
  wrdata rppd_noise_{$celsius}.txt onoise_spectrum
end
.endc
.end
