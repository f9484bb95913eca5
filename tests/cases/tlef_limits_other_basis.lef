# Excerpt in the form of the kit's technology LEF where the met4 limit is stated at another junction temperature, for tests/test_current.py
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

LAYER li1
  TYPE ROUTING ;
  WIDTH 0.17 ;
  RESISTANCE RPERSQ 12.2 ;
END li1

LAYER mcon
  TYPE CUT ;
  WIDTH 0.17 ;
  DCCURRENTDENSITY AVERAGE 0.36 ; # mA per via Iavg_max at Tj = 90oC
END mcon

LAYER met1
  TYPE ROUTING ;
  WIDTH 0.14 ;
  DCCURRENTDENSITY AVERAGE 2.1 ; # mA/um Iavg_max at Tj = 90oC
  ACCURRENTDENSITY RMS 6.1 ; # mA/um Irms_max at Tj = 90oC
END met1

LAYER via
  TYPE CUT ;
  WIDTH 0.15 ;
  DCCURRENTDENSITY AVERAGE 0.25 ; # mA per via Iavg_max at Tj = 90oC
END via

LAYER met2
  TYPE ROUTING ;
  WIDTH 0.14 ;
  DCCURRENTDENSITY AVERAGE 2.2 ; # mA/um Iavg_max at Tj = 90oC
  ACCURRENTDENSITY RMS 6.1 ; # mA/um Irms_max at Tj = 90oC
END met2

LAYER via2
  TYPE CUT ;
  WIDTH 0.2 ;
  DCCURRENTDENSITY AVERAGE 0.46 ; # mA per via Iavg_max at Tj = 90oC
END via2

LAYER met3
  TYPE ROUTING ;
  WIDTH 0.3 ;
  DCCURRENTDENSITY AVERAGE 6.3 ; # mA/um Iavg_max at Tj = 90oC
  ACCURRENTDENSITY RMS 14.9 ; # mA/um Irms_max at Tj = 90oC
END met3

LAYER via3
  TYPE CUT ;
  WIDTH 0.2 ;
  DCCURRENTDENSITY AVERAGE 0.47 ; # mA per via Iavg_max at Tj = 90oC
END via3

LAYER met4
  TYPE ROUTING ;
  WIDTH 0.3 ;
  DCCURRENTDENSITY AVERAGE 6.4 ; # mA/um Iavg_max at Tj = 105oC
  ACCURRENTDENSITY RMS 14.9 ; # mA/um Irms_max at Tj = 90oC
END met4

LAYER met5
  TYPE ROUTING ;
  WIDTH 1.6 ;
  DCCURRENTDENSITY AVERAGE 10.17 ; # mA/um Iavg_max at Tj = 90oC
END met5

VIA M1M2_PR DEFAULT
  LAYER met1 ;
    RECT -0.16 -0.13 0.16 0.13 ;
  LAYER via ;
    RECT -0.075 -0.075 0.075 0.075 ;
  LAYER met2 ;
    RECT -0.13 -0.16 0.13 0.16 ;
END M1M2_PR

END LIBRARY
