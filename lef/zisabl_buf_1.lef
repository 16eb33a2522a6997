VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO zisabl_buf_1
  CLASS CORE ;
  FOREIGN zisabl_buf_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.660 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.445 0.765 2.615 1.095 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.045 0.765 7.215 1.095 ;
    END
  END A_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 1.105 1.695 1.595 ;
        RECT 7.965 1.105 8.135 1.595 ;
      LAYER met1 ;
        RECT 1.465 1.075 1.755 1.305 ;
        RECT 7.905 1.075 8.195 1.305 ;
        RECT 1.610 1.120 8.050 1.260 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 9.660 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 9.660 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 9.850 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 9.660 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.280 0.775 2.255 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.885 0.280 9.055 2.255 ;
    END
  END Y_N
  OBS
    LAYER li1 ;
      RECT 0.945 0.765 1.115 1.615 ;
      RECT 1.185 0.000 1.355 0.610 ;
      RECT 1.185 1.925 1.355 2.720 ;
      RECT 1.905 0.280 2.075 0.610 ;
      RECT 1.905 1.445 2.075 2.255 ;
      RECT 2.445 1.265 2.615 1.955 ;
      RECT 2.785 0.280 2.955 0.935 ;
      RECT 2.785 1.925 2.955 2.720 ;
      RECT 3.125 0.765 3.295 1.955 ;
      RECT 3.505 0.280 3.675 1.615 ;
      RECT 4.525 0.280 4.695 0.935 ;
      RECT 4.745 1.265 4.915 2.720 ;
      RECT 4.960 0.280 5.130 0.935 ;
      RECT 5.985 0.280 6.155 1.615 ;
      RECT 6.365 0.765 6.535 1.955 ;
      RECT 6.705 0.280 6.875 0.935 ;
      RECT 6.705 1.925 6.875 2.720 ;
      RECT 7.045 1.265 7.215 1.955 ;
      RECT 7.585 0.280 7.755 0.610 ;
      RECT 7.585 1.445 7.755 2.255 ;
      RECT 8.305 0.000 8.475 0.610 ;
      RECT 8.305 1.925 8.475 2.720 ;
      RECT 8.545 0.765 8.715 1.615 ;
      RECT 0.000 -0.085 9.660 0.085 ;
      RECT 0.000 2.635 9.660 2.805 ;
    LAYER met1 ;
      RECT 0.885 1.415 1.175 1.645 ;
      RECT 1.845 0.395 2.135 0.625 ;
      RECT 1.845 1.415 2.135 1.645 ;
      RECT 2.385 1.755 2.675 1.985 ;
      RECT 2.725 0.735 3.015 0.965 ;
      RECT 3.065 1.755 3.355 1.985 ;
      RECT 3.445 1.415 3.735 1.645 ;
      RECT 4.465 0.735 4.755 0.965 ;
      RECT 4.760 1.460 4.900 1.940 ;
      RECT 4.300 1.740 4.620 2.000 ;
      RECT 5.040 1.400 5.360 1.660 ;
      RECT 4.900 0.735 5.190 0.965 ;
      RECT 5.925 1.415 6.215 1.645 ;
      RECT 6.305 1.755 6.595 1.985 ;
      RECT 6.645 0.735 6.935 0.965 ;
      RECT 6.985 1.755 7.275 1.985 ;
      RECT 7.525 0.395 7.815 0.625 ;
      RECT 7.525 1.415 7.815 1.645 ;
      RECT 8.485 1.415 8.775 1.645 ;
      RECT 1.030 1.460 4.830 1.600 ;
      RECT 1.990 0.440 7.670 0.580 ;
      RECT 2.530 1.800 4.460 1.940 ;
      RECT 2.870 0.780 4.610 0.920 ;
      RECT 4.830 1.800 7.130 1.940 ;
      RECT 5.200 1.460 8.630 1.600 ;
      RECT 5.045 0.780 6.790 0.920 ;
    LAYER met2 ;
      RECT 4.300 1.740 4.620 2.000 ;
      RECT 5.040 1.400 5.360 1.660 ;
      RECT 4.460 1.800 4.900 1.940 ;
      RECT 4.760 1.460 4.900 1.940 ;
      RECT 4.760 1.460 5.200 1.600 ;
  END
END zisabl_buf_1

END LIBRARY
