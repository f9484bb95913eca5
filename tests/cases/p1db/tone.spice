* Stand-in for the LNA whose RFOUT is a fixed tone of 0.3 V at 500 MHz and 40 degrees, on 0.2 V DC,
* with 0.1 V of third harmonic
.subckt lna RFIN RFOUT IBIAS IB2 VDD VSS
rin RFIN VSS 50
bout RFOUT VSS v=0.2+0.3*sin(2*pi*500e6*time+40*pi/180)+0.1*sin(2*pi*1.5e9*time)
ribias IBIAS VSS 10k
rib2 IB2 VSS 10k
.ends
