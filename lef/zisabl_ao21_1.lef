VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO zisabl_ao21_1
  CLASS CORE ;
  FOREIGN zisabl_ao21_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 22.080 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 14.405 0.765 14.575 1.095 ;
    END
  END A1
  PIN A1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 15.325 0.765 15.495 1.095 ;
    END
  END A1_N
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 17.625 0.765 17.795 1.095 ;
    END
  END A2
  PIN A2_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 20.385 0.765 20.555 1.095 ;
    END
  END A2_N
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 12.105 0.765 12.275 1.095 ;
    END
  END B1
  PIN B1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 13.025 0.765 13.195 1.095 ;
    END
  END B1_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 1.265 1.695 1.955 ;
        RECT 7.045 1.265 7.215 1.955 ;
        RECT 9.805 1.265 9.975 1.955 ;
        RECT 11.185 1.265 11.355 1.955 ;
        RECT 16.705 1.265 16.875 1.955 ;
        RECT 18.545 0.765 18.715 1.955 ;
        RECT 19.465 0.765 19.635 1.955 ;
        RECT 21.305 1.265 21.475 1.955 ;
      LAYER met1 ;
        RECT 1.465 1.755 1.755 1.985 ;
        RECT 6.985 1.755 7.275 1.985 ;
        RECT 9.745 1.755 10.035 1.985 ;
        RECT 11.125 1.755 11.415 1.985 ;
        RECT 16.645 1.755 16.935 1.985 ;
        RECT 18.485 1.755 18.775 1.985 ;
        RECT 19.405 1.755 19.695 1.985 ;
        RECT 21.245 1.755 21.535 1.985 ;
        RECT 0.070 1.800 21.390 1.940 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 22.080 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 22.080 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 22.270 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 22.080 2.960 ;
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
      RECT 8.865 0.000 9.035 1.095 ;
      RECT 9.205 0.000 9.375 0.610 ;
      RECT 9.205 1.925 9.375 2.720 ;
      RECT 10.145 0.280 10.315 2.255 ;
      RECT 10.485 1.265 10.655 2.720 ;
      RECT 10.825 0.280 10.995 2.255 ;
      RECT 11.525 1.925 11.695 2.720 ;
      RECT 11.865 0.280 12.035 0.610 ;
      RECT 12.445 0.280 12.615 2.295 ;
      RECT 13.365 0.280 13.535 0.935 ;
      RECT 14.165 0.280 14.335 0.610 ;
      RECT 14.745 0.280 14.915 1.275 ;
      RECT 15.665 0.280 15.835 2.295 ;
      RECT 16.365 1.925 16.535 2.720 ;
      RECT 17.045 0.280 17.215 2.255 ;
      RECT 17.965 0.280 18.135 1.275 ;
      RECT 18.785 0.000 18.955 0.610 ;
      RECT 19.805 0.280 19.975 1.275 ;
      RECT 20.725 0.280 20.895 2.295 ;
      RECT 21.645 1.925 21.815 2.720 ;
      RECT 0.000 -0.085 22.080 0.085 ;
      RECT 0.000 2.635 22.080 2.805 ;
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
      RECT 10.085 0.735 10.375 0.965 ;
      RECT 10.765 0.395 11.055 0.625 ;
      RECT 11.805 0.395 12.095 0.625 ;
      RECT 12.385 2.095 12.675 2.325 ;
      RECT 13.305 0.735 13.595 0.965 ;
      RECT 14.105 0.395 14.395 0.625 ;
      RECT 14.685 1.075 14.975 1.305 ;
      RECT 15.605 2.095 15.895 2.325 ;
      RECT 16.985 1.075 17.275 1.305 ;
      RECT 17.905 1.075 18.195 1.305 ;
      RECT 19.745 1.075 20.035 1.305 ;
      RECT 20.665 2.095 20.955 2.325 ;
      RECT 1.030 1.120 4.370 1.260 ;
      RECT 2.330 1.460 4.015 1.600 ;
      RECT 0.070 0.780 4.765 0.920 ;
      RECT 4.370 1.460 6.410 1.600 ;
      RECT 4.725 1.120 7.710 1.260 ;
      RECT 4.765 0.440 14.250 0.580 ;
      RECT 0.070 0.440 4.395 0.580 ;
      RECT 5.135 0.780 13.450 0.920 ;
      RECT 12.530 2.140 20.810 2.280 ;
      RECT 14.830 1.120 17.130 1.260 ;
      RECT 18.050 1.120 19.890 1.260 ;
    LAYER met2 ;
      RECT 4.235 0.380 4.555 0.640 ;
      RECT 4.975 0.720 5.295 0.980 ;
      RECT 4.395 0.440 4.835 0.580 ;
      RECT 4.695 0.440 4.835 0.920 ;
      RECT 4.695 0.780 5.135 0.920 ;
  END
END zisabl_ao21_1

END LIBRARY
