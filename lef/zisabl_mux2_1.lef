VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO zisabl_mux2_1
  CLASS CORE ;
  FOREIGN zisabl_mux2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 22.540 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 12.565 0.900 12.735 1.230 ;
    END
  END A0
  PIN A0_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 13.485 0.900 13.655 1.230 ;
    END
  END A0_N
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 11.645 0.900 11.815 1.230 ;
    END
  END A1
  PIN A1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 14.405 0.900 14.575 1.230 ;
    END
  END A1_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 1.255 2.155 1.955 ;
        RECT 7.505 1.255 7.675 1.955 ;
        RECT 10.725 1.255 10.895 1.955 ;
        RECT 17.625 1.255 17.795 1.955 ;
        RECT 20.845 0.900 21.015 1.955 ;
        RECT 21.765 0.900 21.935 1.955 ;
      LAYER met1 ;
        RECT 1.925 1.755 2.215 1.985 ;
        RECT 7.445 1.755 7.735 1.985 ;
        RECT 10.665 1.755 10.955 1.985 ;
        RECT 17.565 1.755 17.855 1.985 ;
        RECT 20.785 1.755 21.075 1.985 ;
        RECT 21.705 1.755 21.995 1.985 ;
        RECT 0.070 1.800 21.850 1.940 ;
    END
  END CLK
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 15.785 0.900 15.955 1.230 ;
    END
  END S
  PIN S_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 16.705 0.900 16.875 1.230 ;
    END
  END S_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 22.540 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 22.540 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 22.730 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 22.540 2.960 ;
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
      RECT 9.295 0.415 9.465 0.745 ;
      RECT 9.635 0.000 9.805 1.275 ;
      RECT 10.015 0.415 10.185 0.935 ;
      RECT 10.015 1.785 10.185 2.720 ;
      RECT 11.105 0.415 11.275 2.295 ;
      RECT 11.885 0.415 12.055 0.745 ;
      RECT 12.905 0.415 13.075 1.615 ;
      RECT 13.825 0.415 13.995 0.935 ;
      RECT 14.745 0.415 14.915 2.295 ;
      RECT 15.445 0.415 15.615 2.295 ;
      RECT 16.125 0.415 16.295 2.295 ;
      RECT 17.045 0.415 17.215 2.115 ;
      RECT 17.965 0.415 18.135 0.935 ;
      RECT 17.965 1.785 18.135 2.720 ;
      RECT 18.345 0.000 18.515 1.275 ;
      RECT 18.685 0.415 18.855 0.745 ;
      RECT 19.245 0.415 19.415 0.745 ;
      RECT 19.460 1.255 19.630 2.720 ;
      RECT 19.675 0.415 19.845 0.935 ;
      RECT 20.465 0.415 20.635 2.295 ;
      RECT 21.185 0.000 21.355 1.275 ;
      RECT 22.145 0.415 22.315 2.295 ;
      RECT 0.000 -0.085 22.540 0.085 ;
      RECT 0.000 2.635 22.540 2.805 ;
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
      RECT 9.235 0.395 9.525 0.625 ;
      RECT 9.575 1.075 9.865 1.305 ;
      RECT 9.955 0.735 10.245 0.965 ;
      RECT 11.045 2.095 11.335 2.325 ;
      RECT 11.825 0.395 12.115 0.625 ;
      RECT 12.845 1.415 13.135 1.645 ;
      RECT 13.765 0.735 14.055 0.965 ;
      RECT 14.685 2.095 14.975 2.325 ;
      RECT 14.760 0.440 14.900 0.920 ;
      RECT 14.300 0.720 14.620 0.980 ;
      RECT 15.040 0.380 15.360 0.640 ;
      RECT 15.385 2.095 15.675 2.325 ;
      RECT 16.065 2.095 16.355 2.325 ;
      RECT 16.985 1.415 17.275 1.645 ;
      RECT 17.905 0.735 18.195 0.965 ;
      RECT 18.285 1.075 18.575 1.305 ;
      RECT 18.625 0.395 18.915 0.625 ;
      RECT 19.185 0.395 19.475 0.625 ;
      RECT 19.615 0.735 19.905 0.965 ;
      RECT 20.405 2.095 20.695 2.325 ;
      RECT 21.125 1.075 21.415 1.305 ;
      RECT 22.085 2.095 22.375 2.325 ;
      RECT 0.495 1.120 4.830 1.260 ;
      RECT 2.790 1.460 4.475 1.600 ;
      RECT 0.070 0.780 5.225 0.920 ;
      RECT 14.830 0.780 19.760 0.920 ;
      RECT 4.830 1.460 6.870 1.600 ;
      RECT 5.185 1.120 9.165 1.260 ;
      RECT 5.225 0.440 14.830 0.580 ;
      RECT 0.070 0.440 4.855 0.580 ;
      RECT 15.200 0.440 19.330 0.580 ;
      RECT 5.595 0.780 14.460 0.920 ;
      RECT 9.720 1.120 21.270 1.260 ;
      RECT 11.190 2.140 15.530 2.280 ;
      RECT 12.990 1.460 17.130 1.600 ;
      RECT 16.210 2.140 22.230 2.280 ;
    LAYER met2 ;
      RECT 4.695 0.380 5.015 0.640 ;
      RECT 5.435 0.720 5.755 0.980 ;
      RECT 4.855 0.440 5.295 0.580 ;
      RECT 5.155 0.440 5.295 0.920 ;
      RECT 5.155 0.780 5.595 0.920 ;
      RECT 14.300 0.720 14.620 0.980 ;
      RECT 15.040 0.380 15.360 0.640 ;
      RECT 14.460 0.780 14.900 0.920 ;
      RECT 14.760 0.440 14.900 0.920 ;
      RECT 14.760 0.440 15.200 0.580 ;
  END
END zisabl_mux2_1

END LIBRARY
