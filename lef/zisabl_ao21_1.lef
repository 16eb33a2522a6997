VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO zisabl_ao21_1
  CLASS CORE ;
  FOREIGN zisabl_ao21_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 21.160 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 13.485 0.765 13.655 1.095 ;
    END
  END A1
  PIN A1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 14.405 0.765 14.575 1.095 ;
    END
  END A1_N
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 16.705 0.765 16.875 1.095 ;
    END
  END A2
  PIN A2_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 19.465 0.765 19.635 1.095 ;
    END
  END A2_N
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 11.185 0.765 11.355 1.095 ;
    END
  END B1
  PIN B1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 12.105 0.765 12.275 1.095 ;
    END
  END B1_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 1.265 1.695 1.955 ;
        RECT 7.045 1.265 7.215 1.955 ;
        RECT 15.785 1.265 15.955 1.955 ;
        RECT 17.625 0.765 17.795 1.955 ;
        RECT 18.545 0.765 18.715 1.955 ;
        RECT 20.385 1.265 20.555 1.955 ;
      LAYER met1 ;
        RECT 1.465 1.755 1.755 1.985 ;
        RECT 6.985 1.755 7.275 1.985 ;
        RECT 15.725 1.755 16.015 1.985 ;
        RECT 17.565 1.755 17.855 1.985 ;
        RECT 18.485 1.755 18.775 1.985 ;
        RECT 20.325 1.755 20.615 1.985 ;
        RECT 0.070 1.800 20.470 1.940 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 21.160 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 21.160 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 21.350 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 21.160 2.960 ;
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
        RECT 7.965 0.280 8.135 2.255 ;
    END
  END Y_N
  OBS
    LAYER li1 ;
      RECT 0.945 0.765 1.115 1.275 ;
      RECT 1.185 0.000 1.355 0.610 ;
      RECT 1.185 1.925 1.355 2.720 ;
      RECT 1.865 0.280 2.035 2.255 ;
      RECT 2.245 0.765 2.415 1.615 ;
      RECT 2.585 0.280 2.755 0.935 ;
      RECT 2.585 1.925 2.755 2.720 ;
      RECT 3.930 1.105 4.100 1.615 ;
      RECT 3.930 1.105 4.810 1.275 ;
      RECT 5.985 0.280 6.155 0.935 ;
      RECT 5.985 1.925 6.155 2.720 ;
      RECT 6.325 0.765 6.495 1.615 ;
      RECT 6.705 0.280 6.875 2.255 ;
      RECT 7.385 0.000 7.555 0.610 ;
      RECT 7.385 1.925 7.555 2.720 ;
      RECT 7.625 0.765 7.795 1.275 ;
      RECT 8.525 0.280 8.695 0.935 ;
      RECT 8.740 1.265 8.910 2.720 ;
      RECT 8.955 0.280 9.125 0.610 ;
      RECT 9.515 0.280 9.685 0.935 ;
      RECT 9.855 0.000 10.025 1.095 ;
      RECT 10.195 0.000 10.365 0.610 ;
      RECT 10.945 0.280 11.115 0.610 ;
      RECT 11.525 0.280 11.695 2.295 ;
      RECT 12.445 0.280 12.615 0.935 ;
      RECT 13.245 0.280 13.415 0.610 ;
      RECT 13.825 0.280 13.995 1.275 ;
      RECT 14.745 0.280 14.915 2.295 ;
      RECT 15.445 1.925 15.615 2.720 ;
      RECT 16.125 0.280 16.295 2.255 ;
      RECT 17.045 0.280 17.215 1.275 ;
      RECT 17.865 0.000 18.035 0.610 ;
      RECT 18.885 0.280 19.055 1.275 ;
      RECT 19.805 0.280 19.975 2.295 ;
      RECT 20.725 1.925 20.895 2.720 ;
      RECT 0.000 -0.085 21.160 0.085 ;
      RECT 0.000 2.635 21.160 2.805 ;
    LAYER met1 ;
      RECT 0.885 1.075 1.175 1.305 ;
      RECT 1.805 1.075 2.095 1.305 ;
      RECT 2.185 1.415 2.475 1.645 ;
      RECT 2.525 0.735 2.815 0.965 ;
      RECT 4.300 1.120 4.440 1.600 ;
      RECT 3.870 1.415 4.160 1.645 ;
      RECT 4.580 1.075 4.870 1.305 ;
      RECT 4.695 0.440 4.835 0.920 ;
      RECT 4.235 0.380 4.555 0.640 ;
      RECT 4.975 0.720 5.295 0.980 ;
      RECT 5.925 0.735 6.215 0.965 ;
      RECT 6.265 1.415 6.555 1.645 ;
      RECT 6.645 1.075 6.935 1.305 ;
      RECT 7.565 1.075 7.855 1.305 ;
      RECT 8.465 0.735 8.755 0.965 ;
      RECT 8.895 0.395 9.185 0.625 ;
      RECT 9.455 0.735 9.745 0.965 ;
      RECT 10.885 0.395 11.175 0.625 ;
      RECT 11.465 2.095 11.755 2.325 ;
      RECT 12.385 0.735 12.675 0.965 ;
      RECT 13.185 0.395 13.475 0.625 ;
      RECT 13.765 1.075 14.055 1.305 ;
      RECT 14.685 2.095 14.975 2.325 ;
      RECT 16.065 1.075 16.355 1.305 ;
      RECT 16.985 1.075 17.275 1.305 ;
      RECT 18.825 1.075 19.115 1.305 ;
      RECT 19.745 2.095 20.035 2.325 ;
      RECT 1.030 1.120 4.370 1.260 ;
      RECT 2.330 1.460 4.015 1.600 ;
      RECT 0.070 0.780 4.765 0.920 ;
      RECT 4.370 1.460 6.410 1.600 ;
      RECT 4.725 1.120 7.710 1.260 ;
      RECT 4.765 0.440 13.330 0.580 ;
      RECT 0.070 0.440 4.395 0.580 ;
      RECT 5.135 0.780 12.530 0.920 ;
      RECT 11.610 2.140 19.890 2.280 ;
      RECT 13.910 1.120 16.210 1.260 ;
      RECT 17.130 1.120 18.970 1.260 ;
    LAYER met2 ;
      RECT 4.235 0.380 4.555 0.640 ;
      RECT 4.975 0.720 5.295 0.980 ;
      RECT 4.395 0.440 4.835 0.580 ;
      RECT 4.695 0.440 4.835 0.920 ;
      RECT 4.695 0.780 5.135 0.920 ;
  END
END zisabl_ao21_1

END LIBRARY
