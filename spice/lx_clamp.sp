* Switching-node clamp
.subckt lx_clamp VIN PGND LX1 LX2 VMAX

* input node
XDL1 PGND LX1 PGND schottky_nbl1 l=1u w=0.3u Nx=40 Ny=50   $ 2000 units, 0.45 V at 140 mA and 27 C; twice the units gain 0.03 V and double the leakage
XDH1 LX1 VIN PGND schottky_nbl1 l=1u w=0.3u Nx=40 Ny=50    $ 2000 units, reverse limit of CtoL into VIN

* output node
XDL2 PGND LX2 PGND schottky_nbl1 l=1u w=0.3u Nx=40 Ny=50   $ 2000 units, reverse limit of CtoL, keeps the drains of M3 and M4N off the substrate
XDH2 LX2 VMAX PGND schottky_nbl1 l=1u w=0.3u Nx=40 Ny=50   $ 2000 units, peak of ChgL at every LtoC edge

.ends lx_clamp
