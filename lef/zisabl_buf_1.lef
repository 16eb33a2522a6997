VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO zisabl_buf_1
  CLASS CORE ;
  FOREIGN zisabl_buf_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.580 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.905 0.900 3.075 2.295 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.505 0.900 7.675 2.295 ;
    END
  END A_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 1.105 2.155 1.585 ;
        RECT 8.425 1.105 8.595 1.585 ;
      LAYER met1 ;
        RECT 1.925 1.075 2.215 1.305 ;
        RECT 8.365 1.075 8.655 1.305 ;
        RECT 2.070 1.120 8.510 1.260 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 10.580 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 10.580 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 10.770 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 10.580 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.415 1.235 2.115 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 9.345 0.415 9.515 2.115 ;
    END
  END Y_N
  OBS
    LAYER li1 ;
      RECT 0.195 1.785 0.365 2.720 ;
      RECT 0.410 1.255 0.580 1.615 ;
      RECT 1.405 0.900 1.575 1.615 ;
      RECT 1.645 0.000 1.815 0.745 ;
      RECT 1.645 1.785 1.815 2.720 ;
      RECT 2.365 0.415 2.535 0.745 ;
      RECT 2.365 1.445 2.535 2.115 ;
      RECT 3.245 0.415 3.415 0.935 ;
      RECT 3.245 1.785 3.415 2.720 ;
      RECT 3.585 0.900 3.755 1.955 ;
      RECT 3.965 0.415 4.135 2.115 ;
      RECT 4.985 0.415 5.155 0.935 ;
      RECT 5.205 1.255 5.375 2.720 ;
      RECT 5.420 0.415 5.590 0.935 ;
      RECT 6.445 0.415 6.615 2.115 ;
      RECT 6.825 0.900 6.995 1.955 ;
      RECT 7.165 0.415 7.335 0.935 ;
      RECT 7.165 1.785 7.335 2.720 ;
      RECT 8.045 0.415 8.215 0.745 ;
      RECT 8.045 1.445 8.215 2.115 ;
      RECT 8.765 0.000 8.935 0.745 ;
      RECT 8.765 1.785 8.935 2.720 ;
      RECT 9.005 0.900 9.175 1.615 ;
      RECT 10.000 1.255 10.170 1.615 ;
      RECT 10.215 1.785 10.385 2.720 ;
      RECT 0.000 -0.085 10.580 0.085 ;
      RECT 0.000 2.635 10.580 2.805 ;
    LAYER met1 ;
      RECT 0.350 1.415 0.640 1.645 ;
      RECT 1.345 1.415 1.635 1.645 ;
      RECT 2.305 0.395 2.595 0.625 ;
      RECT 2.305 1.415 2.595 1.645 ;
      RECT 3.185 0.735 3.475 0.965 ;
      RECT 3.525 1.755 3.815 1.985 ;
      RECT 3.905 1.415 4.195 1.645 ;
      RECT 4.925 0.735 5.215 0.965 ;
      RECT 5.220 1.460 5.360 1.940 ;
      RECT 4.760 1.740 5.080 2.000 ;
      RECT 5.500 1.400 5.820 1.660 ;
      RECT 5.360 0.735 5.650 0.965 ;
      RECT 6.385 1.415 6.675 1.645 ;
      RECT 6.765 1.755 7.055 1.985 ;
      RECT 7.105 0.735 7.395 0.965 ;
      RECT 7.985 0.395 8.275 0.625 ;
      RECT 7.985 1.415 8.275 1.645 ;
      RECT 8.945 1.415 9.235 1.645 ;
      RECT 9.940 1.415 10.230 1.645 ;
      RECT 0.495 1.460 5.290 1.600 ;
      RECT 2.450 0.440 8.130 0.580 ;
      RECT 3.330 0.780 5.070 0.920 ;
      RECT 3.670 1.800 4.920 1.940 ;
      RECT 5.290 1.800 6.910 1.940 ;
      RECT 5.660 1.460 10.085 1.600 ;
      RECT 5.505 0.780 7.250 0.920 ;
    LAYER met2 ;
      RECT 4.760 1.740 5.080 2.000 ;
      RECT 5.500 1.400 5.820 1.660 ;
      RECT 4.920 1.800 5.360 1.940 ;
      RECT 5.220 1.460 5.360 1.940 ;
      RECT 5.220 1.460 5.660 1.600 ;
  END
END zisabl_buf_1

END LIBRARY
