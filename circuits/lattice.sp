* ============================================================================
* lattice.sp   banked RC all-pass lattice at the input pins
* ============================================================================
* The cross arms face the pins with their switch side, so the switch
* junctions load the driven pins and only the off-bit residue loads out.
* The fixed part and the LSB follow the resonator banks at twice their size,
* less the off-bit residue, so the lattice follows the code. Arms and banks
* are centred on the quantiser delay at the codes that the search lands on,
* which leave the resonator peak up to 1.5% below 10 MHz.

.include cap_bank.sp
.include bank_driver.sp

.subckt lattice inp inn outp outn code0 code1 code2 code3 code4 vdd vss

* series arms
xrp  inp outp vss  rppd w=2u l=7.21u                   $ 967 ohm, with the banks centres the phase over the corners
xrn  inn outn vss  rppd w=2u l=7.21u

* cross arms
xdrv code0 code1 code2 code3 code4 gate0 gate1 gate2 gate3 gate4 gateb0 gateb1 gateb2 gateb3 gateb4 vdd vss  bank_driver units=4
xcp  outn inp gate0 gate1 gate2 gate3 gate4 gateb0 gateb1 gateb2 gateb3 gateb4 vdd vss  cap_bank nfixed=100.7 nlsb=2.186   $ 39.4 pF at code 14, centres the phase over the corners on the extracted core
xcn  outp inn gate0 gate1 gate2 gate3 gate4 gateb0 gateb1 gateb2 gateb3 gateb4 vdd vss  cap_bank nfixed=100.7 nlsb=2.186

* wire loads
xwip inp  vss  cparasitic c=40f                        $ crossing to the far bank
xwin inn  vss  cparasitic c=40f
xwop outp vss  cparasitic c=40f
xwon outn vss  cparasitic c=40f

.ends lattice
