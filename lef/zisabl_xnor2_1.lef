VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO zisabl_xnor2_1
  CLASS CORE ;
  FOREIGN zisabl_xnor2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 19.780 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 16.245 0.765 16.415 1.095 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 19.005 0.765 19.175 1.095 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 9.345 0.765 9.515 1.615 ;
        RECT 10.725 0.765 10.895 1.615 ;
      LAYER met1 ;
        RECT 9.285 1.415 9.575 1.645 ;
        RECT 10.665 1.415 10.955 1.645 ;
        RECT 9.430 1.460 10.810 1.600 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 11.645 0.765 11.815 1.615 ;
        RECT 13.025 0.765 13.195 1.615 ;
      LAYER met1 ;
        RECT 11.585 1.415 11.875 1.645 ;
        RECT 12.965 1.415 13.255 1.645 ;
        RECT 11.730 1.460 13.110 1.600 ;
    END
  END B_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 1.265 1.695 1.955 ;
        RECT 7.045 1.265 7.215 1.955 ;
        RECT 17.165 0.765 17.335 1.955 ;
        RECT 18.085 0.765 18.255 1.955 ;
      LAYER met1 ;
        RECT 1.465 1.755 1.755 1.985 ;
        RECT 6.985 1.755 7.275 1.985 ;
        RECT 17.105 1.755 17.395 1.985 ;
        RECT 18.025 1.755 18.315 1.985 ;
        RECT 0.070 1.800 18.170 1.940 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 19.780 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 19.780 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 19.970 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 19.780 2.960 ;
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
      RECT 8.965 0.280 9.135 1.275 ;
      RECT 9.685 0.280 9.855 0.935 ;
      RECT 10.025 0.000 10.195 1.095 ;
      RECT 10.365 0.280 10.535 0.610 ;
      RECT 11.065 0.280 11.235 2.295 ;
      RECT 11.985 0.280 12.155 0.935 ;
      RECT 12.325 0.000 12.495 1.095 ;
      RECT 12.665 0.280 12.835 0.610 ;
      RECT 13.405 0.280 13.575 1.275 ;
      RECT 13.965 0.000 14.135 0.610 ;
      RECT 14.305 0.000 14.475 1.095 ;
      RECT 14.645 0.280 14.815 0.610 ;
      RECT 14.860 1.265 15.030 2.720 ;
      RECT 15.075 0.280 15.245 0.935 ;
      RECT 15.905 0.280 16.075 2.295 ;
      RECT 16.585 0.280 16.755 1.615 ;
      RECT 17.405 0.000 17.575 0.610 ;
      RECT 18.465 0.280 18.635 1.615 ;
      RECT 19.345 0.280 19.515 1.275 ;
      RECT 0.000 -0.085 19.780 0.085 ;
      RECT 0.000 2.635 19.780 2.805 ;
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
      RECT 8.905 1.075 9.195 1.305 ;
      RECT 9.625 0.735 9.915 0.965 ;
      RECT 10.305 0.395 10.595 0.625 ;
      RECT 11.005 2.095 11.295 2.325 ;
      RECT 11.925 0.735 12.215 0.965 ;
      RECT 12.605 0.395 12.895 0.625 ;
      RECT 13.345 1.075 13.635 1.305 ;
      RECT 14.585 0.395 14.875 0.625 ;
      RECT 15.015 0.735 15.305 0.965 ;
      RECT 15.845 2.095 16.135 2.325 ;
      RECT 16.525 1.415 16.815 1.645 ;
      RECT 18.405 1.415 18.695 1.645 ;
      RECT 19.285 1.075 19.575 1.305 ;
      RECT 1.030 1.120 4.370 1.260 ;
      RECT 2.330 1.460 4.015 1.600 ;
      RECT 0.070 0.780 4.765 0.920 ;
      RECT 4.370 1.460 6.410 1.600 ;
      RECT 4.725 1.120 7.710 1.260 ;
      RECT 4.765 0.440 14.730 0.580 ;
      RECT 0.070 0.440 4.395 0.580 ;
      RECT 5.135 0.780 15.160 0.920 ;
      RECT 9.050 1.120 19.430 1.260 ;
      RECT 11.150 2.140 15.990 2.280 ;
      RECT 16.670 1.460 18.550 1.600 ;
    LAYER met2 ;
      RECT 4.235 0.380 4.555 0.640 ;
      RECT 4.975 0.720 5.295 0.980 ;
      RECT 4.395 0.440 4.835 0.580 ;
      RECT 4.695 0.440 4.835 0.920 ;
      RECT 4.695 0.780 5.135 0.920 ;
  END
END zisabl_xnor2_1

END LIBRARY
