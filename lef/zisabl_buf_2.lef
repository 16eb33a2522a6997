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
        RECT 1.985 1.265 2.155 1.955 ;
        RECT 8.425 1.265 8.595 1.955 ;
      LAYER met1 ;
        RECT 1.925 1.755 2.215 1.985 ;
        RECT 8.365 1.755 8.655 1.985 ;
        RECT 2.070 1.800 8.510 1.940 ;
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
      RECT 0.435 0.765 0.605 1.275 ;
      RECT 1.405 0.765 1.575 1.275 ;
      RECT 1.645 0.000 1.815 0.610 ;
      RECT 1.645 1.925 1.815 2.720 ;
      RECT 2.325 0.280 2.495 0.610 ;
      RECT 2.325 1.105 2.495 2.255 ;
      RECT 2.905 1.265 3.075 1.615 ;
      RECT 3.245 0.280 3.415 0.935 ;
      RECT 3.245 1.925 3.415 2.720 ;
      RECT 3.585 0.765 3.755 1.615 ;
      RECT 3.965 0.280 4.135 1.275 ;
      RECT 4.525 0.280 4.695 0.935 ;
      RECT 4.740 1.265 4.910 2.720 ;
      RECT 4.955 0.280 5.125 0.935 ;
      RECT 5.080 1.105 5.250 1.615 ;
      RECT 5.080 1.105 5.960 1.275 ;
      RECT 6.445 0.280 6.615 1.275 ;
      RECT 6.825 0.765 6.995 1.615 ;
      RECT 7.165 0.280 7.335 0.935 ;
      RECT 7.165 1.925 7.335 2.720 ;
      RECT 7.505 1.265 7.675 1.615 ;
      RECT 8.085 0.280 8.255 0.610 ;
      RECT 8.085 1.105 8.255 2.255 ;
      RECT 8.765 0.000 8.935 0.610 ;
      RECT 8.765 1.925 8.935 2.720 ;
      RECT 9.005 0.765 9.175 1.275 ;
      RECT 9.975 0.765 10.145 1.275 ;
      RECT 10.215 0.000 10.385 0.610 ;
      RECT 10.215 1.925 10.385 2.720 ;
      RECT 0.000 -0.085 10.580 0.085 ;
      RECT 0.000 2.635 10.580 2.805 ;
    LAYER met1 ;
      RECT 0.375 1.075 0.665 1.305 ;
      RECT 1.345 1.075 1.635 1.305 ;
      RECT 2.265 0.395 2.555 0.625 ;
      RECT 2.265 1.075 2.555 1.305 ;
      RECT 2.845 1.415 3.135 1.645 ;
      RECT 3.185 0.735 3.475 0.965 ;
      RECT 3.525 1.415 3.815 1.645 ;
      RECT 3.905 1.075 4.195 1.305 ;
      RECT 4.465 0.735 4.755 0.965 ;
      RECT 4.895 0.735 5.185 0.965 ;
      RECT 5.450 1.120 5.590 1.600 ;
      RECT 5.020 1.415 5.310 1.645 ;
      RECT 5.730 1.075 6.020 1.305 ;
      RECT 6.385 1.075 6.675 1.305 ;
      RECT 6.765 1.415 7.055 1.645 ;
      RECT 7.105 0.735 7.395 0.965 ;
      RECT 7.445 1.415 7.735 1.645 ;
      RECT 8.025 0.395 8.315 0.625 ;
      RECT 8.025 1.075 8.315 1.305 ;
      RECT 8.945 1.075 9.235 1.305 ;
      RECT 9.915 1.075 10.205 1.305 ;
      RECT 0.520 1.120 5.520 1.260 ;
      RECT 2.410 0.440 8.170 0.580 ;
      RECT 2.990 1.460 5.165 1.600 ;
      RECT 3.330 0.780 4.610 0.920 ;
      RECT 5.040 0.780 7.250 0.920 ;
      RECT 5.520 1.460 7.590 1.600 ;
      RECT 5.875 1.120 10.060 1.260 ;
  END
END zisabl_buf_2

END LIBRARY
