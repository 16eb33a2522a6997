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
        RECT 1.525 1.265 1.695 1.955 ;
        RECT 7.965 1.265 8.135 1.955 ;
      LAYER met1 ;
        RECT 1.465 1.755 1.755 1.985 ;
        RECT 7.905 1.755 8.195 1.985 ;
        RECT 1.610 1.800 8.050 1.940 ;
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
      RECT 0.945 0.765 1.115 1.275 ;
      RECT 1.185 0.000 1.355 0.610 ;
      RECT 1.185 1.925 1.355 2.720 ;
      RECT 1.865 0.280 2.035 0.610 ;
      RECT 1.865 1.105 2.035 2.255 ;
      RECT 2.445 1.265 2.615 1.615 ;
      RECT 2.785 0.280 2.955 0.935 ;
      RECT 2.785 1.925 2.955 2.720 ;
      RECT 3.125 0.765 3.295 1.615 ;
      RECT 3.505 0.280 3.675 1.275 ;
      RECT 4.065 0.280 4.235 0.935 ;
      RECT 4.280 1.265 4.450 2.720 ;
      RECT 4.495 0.280 4.665 0.935 ;
      RECT 4.620 1.105 4.790 1.615 ;
      RECT 4.620 1.105 5.500 1.275 ;
      RECT 5.985 0.280 6.155 1.275 ;
      RECT 6.365 0.765 6.535 1.615 ;
      RECT 6.705 0.280 6.875 0.935 ;
      RECT 6.705 1.925 6.875 2.720 ;
      RECT 7.045 1.265 7.215 1.615 ;
      RECT 7.625 0.280 7.795 0.610 ;
      RECT 7.625 1.105 7.795 2.255 ;
      RECT 8.305 0.000 8.475 0.610 ;
      RECT 8.305 1.925 8.475 2.720 ;
      RECT 8.545 0.765 8.715 1.275 ;
      RECT 0.000 -0.085 9.660 0.085 ;
      RECT 0.000 2.635 9.660 2.805 ;
    LAYER met1 ;
      RECT 0.885 1.075 1.175 1.305 ;
      RECT 1.805 0.395 2.095 0.625 ;
      RECT 1.805 1.075 2.095 1.305 ;
      RECT 2.385 1.415 2.675 1.645 ;
      RECT 2.725 0.735 3.015 0.965 ;
      RECT 3.065 1.415 3.355 1.645 ;
      RECT 3.445 1.075 3.735 1.305 ;
      RECT 4.005 0.735 4.295 0.965 ;
      RECT 4.435 0.735 4.725 0.965 ;
      RECT 4.990 1.120 5.130 1.600 ;
      RECT 4.560 1.415 4.850 1.645 ;
      RECT 5.270 1.075 5.560 1.305 ;
      RECT 5.925 1.075 6.215 1.305 ;
      RECT 6.305 1.415 6.595 1.645 ;
      RECT 6.645 0.735 6.935 0.965 ;
      RECT 6.985 1.415 7.275 1.645 ;
      RECT 7.565 0.395 7.855 0.625 ;
      RECT 7.565 1.075 7.855 1.305 ;
      RECT 8.485 1.075 8.775 1.305 ;
      RECT 1.030 1.120 5.060 1.260 ;
      RECT 1.950 0.440 7.710 0.580 ;
      RECT 2.530 1.460 4.705 1.600 ;
      RECT 2.870 0.780 4.150 0.920 ;
      RECT 4.580 0.780 6.790 0.920 ;
      RECT 5.060 1.460 7.130 1.600 ;
      RECT 5.415 1.120 8.630 1.260 ;
  END
END zisabl_buf_1

END LIBRARY
