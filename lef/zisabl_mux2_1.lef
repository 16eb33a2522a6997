VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO zisabl_mux2_1
  CLASS CORE ;
  FOREIGN zisabl_mux2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 23.920 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 12.105 0.900 12.275 1.230 ;
    END
  END A0
  PIN A0_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 13.025 0.900 13.195 1.230 ;
    END
  END A0_N
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 11.185 0.900 11.355 1.230 ;
    END
  END A1
  PIN A1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 13.945 0.900 14.115 1.230 ;
    END
  END A1_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 1.255 2.155 1.955 ;
        RECT 7.505 1.255 7.675 1.955 ;
        RECT 14.865 1.255 15.035 1.955 ;
        RECT 16.705 1.255 16.875 1.955 ;
        RECT 18.085 1.255 18.255 1.955 ;
        RECT 20.385 0.900 20.555 1.955 ;
        RECT 21.305 0.900 21.475 1.955 ;
        RECT 23.145 1.255 23.315 1.955 ;
      LAYER met1 ;
        RECT 1.925 1.755 2.215 1.985 ;
        RECT 7.445 1.755 7.735 1.985 ;
        RECT 14.805 1.755 15.095 1.985 ;
        RECT 16.645 1.755 16.935 1.985 ;
        RECT 18.025 1.755 18.315 1.985 ;
        RECT 20.325 1.755 20.615 1.985 ;
        RECT 21.245 1.755 21.535 1.985 ;
        RECT 23.085 1.755 23.375 1.985 ;
        RECT 0.070 1.800 23.230 1.940 ;
    END
  END CLK
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 19.465 0.900 19.635 1.230 ;
    END
  END S
  PIN S_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 22.225 0.900 22.395 1.230 ;
    END
  END S_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 23.920 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 23.920 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 24.110 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 23.920 2.960 ;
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
        RECT 8.425 0.415 8.595 2.115 ;
    END
  END Y_N
  OBS
    LAYER li1 ;
      RECT 0.195 1.785 0.365 2.720 ;
      RECT 0.410 1.105 0.580 1.585 ;
      RECT 1.405 0.900 1.575 1.275 ;
      RECT 1.645 0.000 1.815 0.745 ;
      RECT 1.645 1.785 1.815 2.720 ;
      RECT 2.325 0.415 2.495 2.115 ;
      RECT 2.705 0.900 2.875 1.615 ;
      RECT 3.045 0.415 3.215 0.935 ;
      RECT 3.045 1.785 3.215 2.720 ;
      RECT 4.390 1.105 4.560 1.615 ;
      RECT 4.390 1.105 5.270 1.275 ;
      RECT 6.445 0.415 6.615 0.935 ;
      RECT 6.445 1.785 6.615 2.720 ;
      RECT 6.785 0.900 6.955 1.615 ;
      RECT 7.165 0.415 7.335 2.115 ;
      RECT 7.845 0.000 8.015 0.745 ;
      RECT 7.845 1.785 8.015 2.720 ;
      RECT 8.085 0.900 8.255 1.275 ;
      RECT 9.080 1.105 9.250 1.585 ;
      RECT 9.295 1.785 9.465 2.720 ;
      RECT 9.460 0.415 9.630 0.935 ;
      RECT 9.840 0.000 10.010 1.275 ;
      RECT 10.180 0.415 10.350 0.745 ;
      RECT 10.845 0.415 11.015 2.295 ;
      RECT 11.425 0.415 11.595 0.745 ;
      RECT 12.445 0.415 12.615 1.615 ;
      RECT 13.365 0.415 13.535 0.935 ;
      RECT 14.285 0.415 14.455 2.295 ;
      RECT 15.205 1.785 15.375 2.720 ;
      RECT 15.560 0.415 15.730 0.745 ;
      RECT 15.900 0.000 16.070 1.275 ;
      RECT 16.280 0.415 16.450 0.935 ;
      RECT 16.280 1.785 16.450 2.720 ;
      RECT 17.045 0.415 17.215 2.115 ;
      RECT 17.385 1.255 17.555 2.720 ;
      RECT 17.725 0.415 17.895 2.115 ;
      RECT 18.425 1.785 18.595 2.720 ;
      RECT 19.125 0.415 19.295 2.295 ;
      RECT 19.705 0.415 19.875 0.745 ;
      RECT 20.725 0.000 20.895 1.275 ;
      RECT 21.545 0.415 21.715 0.745 ;
      RECT 22.565 0.415 22.735 2.115 ;
      RECT 23.485 1.785 23.655 2.720 ;
      RECT 0.000 -0.085 23.920 0.085 ;
      RECT 0.000 2.635 23.920 2.805 ;
    LAYER met1 ;
      RECT 0.350 1.075 0.640 1.305 ;
      RECT 1.345 1.075 1.635 1.305 ;
      RECT 2.265 1.075 2.555 1.305 ;
      RECT 2.645 1.415 2.935 1.645 ;
      RECT 2.985 0.735 3.275 0.965 ;
      RECT 4.760 1.120 4.900 1.600 ;
      RECT 4.330 1.415 4.620 1.645 ;
      RECT 5.040 1.075 5.330 1.305 ;
      RECT 5.155 0.440 5.295 0.920 ;
      RECT 4.695 0.380 5.015 0.640 ;
      RECT 5.435 0.720 5.755 0.980 ;
      RECT 6.385 0.735 6.675 0.965 ;
      RECT 6.725 1.415 7.015 1.645 ;
      RECT 7.105 1.075 7.395 1.305 ;
      RECT 8.025 1.075 8.315 1.305 ;
      RECT 9.020 1.075 9.310 1.305 ;
      RECT 9.400 0.735 9.690 0.965 ;
      RECT 9.780 1.075 10.070 1.305 ;
      RECT 10.120 0.395 10.410 0.625 ;
      RECT 10.785 2.095 11.075 2.325 ;
      RECT 11.365 0.395 11.655 0.625 ;
      RECT 12.385 1.415 12.675 1.645 ;
      RECT 13.305 0.735 13.595 0.965 ;
      RECT 14.225 2.095 14.515 2.325 ;
      RECT 15.220 0.440 15.360 0.920 ;
      RECT 14.760 0.720 15.080 0.980 ;
      RECT 15.500 0.380 15.820 0.640 ;
      RECT 15.500 0.395 15.790 0.625 ;
      RECT 15.840 1.075 16.130 1.305 ;
      RECT 16.220 0.735 16.510 0.965 ;
      RECT 16.985 0.395 17.275 0.625 ;
      RECT 17.665 0.735 17.955 0.965 ;
      RECT 19.065 2.095 19.355 2.325 ;
      RECT 19.645 0.395 19.935 0.625 ;
      RECT 20.665 1.075 20.955 1.305 ;
      RECT 21.485 0.395 21.775 0.625 ;
      RECT 22.505 1.415 22.795 1.645 ;
      RECT 0.495 1.120 4.830 1.260 ;
      RECT 2.790 1.460 4.475 1.600 ;
      RECT 0.070 0.780 5.225 0.920 ;
      RECT 15.290 0.780 17.810 0.920 ;
      RECT 4.830 1.460 6.870 1.600 ;
      RECT 5.185 1.120 9.165 1.260 ;
      RECT 5.225 0.440 15.290 0.580 ;
      RECT 0.070 0.440 4.855 0.580 ;
      RECT 15.645 0.440 17.130 0.580 ;
      RECT 5.595 0.780 14.920 0.920 ;
      RECT 9.925 1.120 20.810 1.260 ;
      RECT 10.930 2.140 19.210 2.280 ;
      RECT 12.530 1.460 22.650 1.600 ;
      RECT 19.790 0.440 21.630 0.580 ;
    LAYER met2 ;
      RECT 4.695 0.380 5.015 0.640 ;
      RECT 5.435 0.720 5.755 0.980 ;
      RECT 4.855 0.440 5.295 0.580 ;
      RECT 5.155 0.440 5.295 0.920 ;
      RECT 5.155 0.780 5.595 0.920 ;
      RECT 14.760 0.720 15.080 0.980 ;
      RECT 15.500 0.380 15.820 0.640 ;
      RECT 14.920 0.780 15.360 0.920 ;
      RECT 15.220 0.440 15.360 0.920 ;
      RECT 15.220 0.440 15.660 0.580 ;
  END
END zisabl_mux2_1

END LIBRARY
