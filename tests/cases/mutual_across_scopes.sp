Mutual from the top level to a coil two subcircuits deep, as the package sweep couples to Ls
* 1 A at 1 GHz in the inner 1 nH coil induces w*k*sqrt(L1*L2) = pi V across the open 1 nH
* secondary at k = 0.5, and the sign of k sets the sign of that voltage, whether it is
* altered or written negative in the netlist.
.subckt coil a b
Lcoil a b 1n
.ends coil
.subckt holder a b
Xinner a b coil
.ends holder

Idrive 0 primary dc 0 ac 1
Xholder primary 0 holder
Lsecondary secondary 0 1n
Rsecondary secondary 0 1e9
Kaiding l.xholder.xinner.lcoil lsecondary 0.5
Lnegative negative 0 1n
Rnegative negative 0 1e9
Knegative l.xholder.xinner.lcoil lnegative -0.5

.control
ac lin 1 1e9 1e9
wrdata mutual_aiding.txt v(secondary)
wrdata mutual_negative.txt v(negative)
alter kaiding -0.5
ac lin 1 1e9 1e9
wrdata mutual_opposing.txt v(secondary)
.endc
.end
