VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO zisabl_buf_4
  CLASS CORE ;
  FOREIGN zisabl_buf_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 13.340 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.285 0.765 4.455 1.095 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.885 0.765 9.055 1.095 ;
    END
  END A_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.365 1.105 3.535 1.595 ;
        RECT 9.805 1.105 9.975 1.595 ;
      LAYER met1 ;
        RECT 3.305 1.075 3.595 1.305 ;
        RECT 9.745 1.075 10.035 1.305 ;
        RECT 3.450 1.120 9.890 1.260 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 13.340 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 13.340 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 13.530 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 13.340 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.280 1.235 2.295 ;
        RECT 2.445 0.280 2.615 2.295 ;
      LAYER met1 ;
        RECT 1.005 2.095 1.295 2.325 ;
        RECT 2.385 2.095 2.675 2.325 ;
        RECT 1.150 2.140 2.530 2.280 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 10.725 0.280 10.895 2.295 ;
        RECT 12.105 0.280 12.275 2.295 ;
      LAYER met1 ;
        RECT 10.665 2.095 10.955 2.325 ;
        RECT 12.045 2.095 12.335 2.325 ;
        RECT 10.810 2.140 12.190 2.280 ;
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
      RECT 1.945 0.765 2.115 1.615 ;
      RECT 2.785 0.765 2.955 1.615 ;
      RECT 3.025 0.000 3.195 0.610 ;
      RECT 3.025 1.925 3.195 2.720 ;
      RECT 3.745 0.280 3.915 0.610 ;
      RECT 3.745 1.445 3.915 2.255 ;
      RECT 4.285 1.265 4.455 1.955 ;
      RECT 4.625 0.280 4.795 0.935 ;
      RECT 4.625 1.925 4.795 2.720 ;
      RECT 4.965 0.765 5.135 1.955 ;
      RECT 5.345 0.280 5.515 1.615 ;
      RECT 6.365 0.280 6.535 0.935 ;
      RECT 6.585 1.265 6.755 2.720 ;
      RECT 6.800 0.280 6.970 0.935 ;
      RECT 7.825 0.280 7.995 1.615 ;
      RECT 8.205 0.765 8.375 1.955 ;
      RECT 8.545 0.280 8.715 0.935 ;
      RECT 8.545 1.925 8.715 2.720 ;
      RECT 8.885 1.265 9.055 1.955 ;
      RECT 9.425 0.280 9.595 0.610 ;
      RECT 9.425 1.445 9.595 2.255 ;
      RECT 10.145 0.000 10.315 0.610 ;
      RECT 10.145 1.925 10.315 2.720 ;
      RECT 10.385 0.765 10.555 1.615 ;
      RECT 11.225 0.765 11.395 1.615 ;
      RECT 11.525 0.000 11.695 0.610 ;
      RECT 11.525 1.925 11.695 2.720 ;
      RECT 11.765 0.765 11.935 1.615 ;
      RECT 12.735 0.765 12.905 1.615 ;
      RECT 12.975 0.000 13.145 0.610 ;
      RECT 12.975 1.925 13.145 2.720 ;
      RECT 0.000 -0.085 13.340 0.085 ;
      RECT 0.000 2.635 13.340 2.805 ;
    LAYER met1 ;
      RECT 0.375 1.415 0.665 1.645 ;
      RECT 1.345 1.415 1.635 1.645 ;
      RECT 1.885 1.415 2.175 1.645 ;
      RECT 2.725 1.415 3.015 1.645 ;
      RECT 3.685 0.395 3.975 0.625 ;
      RECT 3.685 1.415 3.975 1.645 ;
      RECT 4.225 1.755 4.515 1.985 ;
      RECT 4.565 0.735 4.855 0.965 ;
      RECT 4.905 1.755 5.195 1.985 ;
      RECT 5.285 1.415 5.575 1.645 ;
      RECT 6.305 0.735 6.595 0.965 ;
      RECT 6.600 1.460 6.740 1.940 ;
      RECT 6.140 1.740 6.460 2.000 ;
      RECT 6.880 1.400 7.200 1.660 ;
      RECT 6.740 0.735 7.030 0.965 ;
      RECT 7.765 1.415 8.055 1.645 ;
      RECT 8.145 1.755 8.435 1.985 ;
      RECT 8.485 0.735 8.775 0.965 ;
      RECT 8.825 1.755 9.115 1.985 ;
      RECT 9.365 0.395 9.655 0.625 ;
      RECT 9.365 1.415 9.655 1.645 ;
      RECT 10.325 1.415 10.615 1.645 ;
      RECT 11.165 1.415 11.455 1.645 ;
      RECT 11.705 1.415 11.995 1.645 ;
      RECT 12.675 1.415 12.965 1.645 ;
      RECT 0.520 1.460 6.670 1.600 ;
      RECT 3.830 0.440 9.510 0.580 ;
      RECT 4.370 1.800 6.300 1.940 ;
      RECT 4.710 0.780 6.450 0.920 ;
      RECT 6.670 1.800 8.970 1.940 ;
      RECT 7.040 1.460 12.820 1.600 ;
      RECT 6.885 0.780 8.630 0.920 ;
    LAYER met2 ;
      RECT 6.140 1.740 6.460 2.000 ;
      RECT 6.880 1.400 7.200 1.660 ;
      RECT 6.300 1.800 6.740 1.940 ;
      RECT 6.600 1.460 6.740 1.940 ;
      RECT 6.600 1.460 7.040 1.600 ;
  END
END zisabl_buf_4

END LIBRARY
