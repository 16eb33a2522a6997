VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO zisabl_buf_2
  CLASS CORE ;
  FOREIGN zisabl_buf_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.580 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.905 0.765 3.075 1.095 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.505 0.765 7.675 1.095 ;
    END
  END A_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 1.105 2.155 1.595 ;
        RECT 8.425 1.105 8.595 1.595 ;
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
        RECT 1.065 0.280 1.235 2.255 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 9.345 0.280 9.515 2.255 ;
    END
  END Y_N
  OBS
    LAYER li1 ;
      RECT 0.195 0.000 0.365 0.610 ;
      RECT 0.195 1.925 0.365 2.720 ;
      RECT 0.435 0.765 0.605 1.615 ;
      RECT 1.405 0.765 1.575 1.615 ;
      RECT 1.645 0.000 1.815 0.610 ;
      RECT 1.645 1.925 1.815 2.720 ;
      RECT 2.365 0.280 2.535 0.610 ;
      RECT 2.365 1.445 2.535 2.255 ;
      RECT 2.905 1.265 3.075 1.955 ;
      RECT 3.245 0.280 3.415 0.935 ;
      RECT 3.245 1.925 3.415 2.720 ;
      RECT 3.585 0.765 3.755 1.955 ;
      RECT 3.965 0.280 4.135 1.615 ;
      RECT 4.985 0.280 5.155 0.935 ;
      RECT 5.205 1.265 5.375 2.720 ;
      RECT 5.420 0.280 5.590 0.935 ;
      RECT 6.445 0.280 6.615 1.615 ;
      RECT 6.825 0.765 6.995 1.955 ;
      RECT 7.165 0.280 7.335 0.935 ;
      RECT 7.165 1.925 7.335 2.720 ;
      RECT 7.505 1.265 7.675 1.955 ;
      RECT 8.045 0.280 8.215 0.610 ;
      RECT 8.045 1.445 8.215 2.255 ;
      RECT 8.765 0.000 8.935 0.610 ;
      RECT 8.765 1.925 8.935 2.720 ;
      RECT 9.005 0.765 9.175 1.615 ;
      RECT 9.975 0.765 10.145 1.615 ;
      RECT 10.215 0.000 10.385 0.610 ;
      RECT 10.215 1.925 10.385 2.720 ;
      RECT 0.000 -0.085 10.580 0.085 ;
      RECT 0.000 2.635 10.580 2.805 ;
    LAYER met1 ;
      RECT 0.375 1.415 0.665 1.645 ;
      RECT 1.345 1.415 1.635 1.645 ;
      RECT 2.305 0.395 2.595 0.625 ;
      RECT 2.305 1.415 2.595 1.645 ;
      RECT 2.845 1.755 3.135 1.985 ;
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
      RECT 7.445 1.755 7.735 1.985 ;
      RECT 7.985 0.395 8.275 0.625 ;
      RECT 7.985 1.415 8.275 1.645 ;
      RECT 8.945 1.415 9.235 1.645 ;
      RECT 9.915 1.415 10.205 1.645 ;
      RECT 0.520 1.460 5.290 1.600 ;
      RECT 2.450 0.440 8.130 0.580 ;
      RECT 2.990 1.800 4.920 1.940 ;
      RECT 3.330 0.780 5.070 0.920 ;
      RECT 5.290 1.800 7.590 1.940 ;
      RECT 5.660 1.460 10.060 1.600 ;
      RECT 5.505 0.780 7.250 0.920 ;
    LAYER met2 ;
      RECT 4.760 1.740 5.080 2.000 ;
      RECT 5.500 1.400 5.820 1.660 ;
      RECT 4.920 1.800 5.360 1.940 ;
      RECT 5.220 1.460 5.360 1.940 ;
      RECT 5.220 1.460 5.660 1.600 ;
  END
END zisabl_buf_2

END LIBRARY
