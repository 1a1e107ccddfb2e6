* A loop of known gain in the form of a cmfb line, for the stability bench's double injection.
* The stand-in cmfb drives its line through 1 kOhm from -100 times its sensed input; the line
* carries 1 kOhm and 318.31 pF to ground, and a buffer and 1 kOhm with 7.9577 pF carry the line
* back to the sensed input. Loop gain 100 * 0.5 / (1 + s/(2 pi 1 MHz)) / (1 + s/(2 pi 20 MHz)),
* where a break that takes the line's load off its driver would read 100 / (1 + s/(2 pi 20 MHz)).
.subckt cmfb inp inn vcm cmc nbc pdb vdd vss kt=1
E1 e vss inp vss -100
R1 e cmc 1k
.ends cmfb
.subckt known vss
XCM s s vss line vss vss vss vss cmfb kt=1
R2 line vss 1k
C2 line vss 318.31p
EB b vss line vss 1
RB b s 1k
CB s vss 7.9577p
.ends known
