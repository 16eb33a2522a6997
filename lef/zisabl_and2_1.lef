VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO zisabl_and2_1
  CLASS CORE ;
  FOREIGN zisabl_and2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 23.460 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 19.925 0.900 20.095 1.230 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 22.685 0.900 22.855 1.230 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 12.565 0.900 12.735 1.615 ;
        RECT 13.945 0.900 14.115 1.615 ;
      LAYER met1 ;
        RECT 12.505 1.415 12.795 1.645 ;
        RECT 13.885 1.415 14.175 1.645 ;
        RECT 12.650 1.460 14.030 1.600 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 15.325 0.900 15.495 1.615 ;
        RECT 16.705 0.900 16.875 1.615 ;
      LAYER met1 ;
        RECT 15.265 1.415 15.555 1.645 ;
        RECT 16.645 1.415 16.935 1.645 ;
        RECT 15.410 1.460 16.790 1.600 ;
    END
  END B_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 1.255 2.155 1.955 ;
        RECT 7.505 1.255 7.675 1.955 ;
        RECT 11.645 1.255 11.815 1.955 ;
        RECT 17.625 1.255 17.795 1.955 ;
        RECT 19.005 1.255 19.175 1.955 ;
        RECT 20.845 0.900 21.015 1.955 ;
        RECT 21.765 0.900 21.935 1.955 ;
      LAYER met1 ;
        RECT 1.925 1.755 2.215 1.985 ;
        RECT 7.445 1.755 7.735 1.985 ;
        RECT 11.585 1.755 11.875 1.985 ;
        RECT 17.565 1.755 17.855 1.985 ;
        RECT 18.945 1.755 19.235 1.985 ;
        RECT 20.785 1.755 21.075 1.985 ;
        RECT 21.705 1.755 21.995 1.985 ;
        RECT 0.070 1.800 21.850 1.940 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 23.460 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 23.460 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 23.650 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 23.460 2.960 ;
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
      RECT 9.295 0.000 9.465 0.745 ;
      RECT 9.635 0.000 9.805 1.230 ;
      RECT 9.975 0.415 10.145 0.745 ;
      RECT 10.535 0.415 10.705 0.745 ;
      RECT 10.750 1.255 10.920 2.720 ;
      RECT 11.090 0.415 11.260 2.115 ;
      RECT 11.985 1.785 12.155 2.720 ;
      RECT 12.185 0.415 12.355 1.275 ;
      RECT 12.805 0.415 12.975 0.745 ;
      RECT 13.605 0.415 13.775 0.935 ;
      RECT 14.285 0.415 14.455 2.295 ;
      RECT 14.985 0.415 15.155 2.295 ;
      RECT 15.665 0.415 15.835 0.935 ;
      RECT 16.365 0.415 16.535 0.935 ;
      RECT 17.085 0.415 17.255 1.275 ;
      RECT 17.085 1.785 17.255 2.720 ;
      RECT 17.965 0.415 18.135 2.115 ;
      RECT 18.305 0.000 18.475 1.230 ;
      RECT 18.645 0.000 18.815 0.745 ;
      RECT 18.645 1.785 18.815 2.720 ;
      RECT 19.345 0.415 19.515 2.115 ;
      RECT 20.265 0.415 20.435 1.275 ;
      RECT 21.185 0.000 21.355 0.745 ;
      RECT 21.185 1.785 21.355 2.720 ;
      RECT 22.145 0.415 22.315 1.275 ;
      RECT 22.145 1.785 22.315 2.295 ;
      RECT 23.025 0.415 23.195 2.295 ;
      RECT 0.000 -0.085 23.460 0.085 ;
      RECT 0.000 2.635 23.460 2.805 ;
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
      RECT 9.915 0.395 10.205 0.625 ;
      RECT 10.475 0.395 10.765 0.625 ;
      RECT 11.030 0.735 11.320 0.965 ;
      RECT 12.125 1.075 12.415 1.305 ;
      RECT 12.745 0.395 13.035 0.625 ;
      RECT 13.545 0.735 13.835 0.965 ;
      RECT 14.225 2.095 14.515 2.325 ;
      RECT 14.925 2.095 15.215 2.325 ;
      RECT 15.605 0.735 15.895 0.965 ;
      RECT 16.305 0.735 16.595 0.965 ;
      RECT 17.025 1.075 17.315 1.305 ;
      RECT 17.905 0.395 18.195 0.625 ;
      RECT 19.285 1.075 19.575 1.305 ;
      RECT 20.205 1.075 20.495 1.305 ;
      RECT 22.085 1.075 22.375 1.305 ;
      RECT 22.085 2.095 22.375 2.325 ;
      RECT 22.965 2.095 23.255 2.325 ;
      RECT 0.495 1.120 4.830 1.260 ;
      RECT 2.790 1.460 4.475 1.600 ;
      RECT 0.070 0.780 5.225 0.920 ;
      RECT 4.830 1.460 6.870 1.600 ;
      RECT 5.185 1.120 9.165 1.260 ;
      RECT 5.225 0.440 18.050 0.580 ;
      RECT 0.070 0.440 4.855 0.580 ;
      RECT 5.595 0.780 16.450 0.920 ;
      RECT 12.270 1.120 19.430 1.260 ;
      RECT 14.370 2.140 23.110 2.280 ;
      RECT 20.350 1.120 22.230 1.260 ;
    LAYER met2 ;
      RECT 4.695 0.380 5.015 0.640 ;
      RECT 5.435 0.720 5.755 0.980 ;
      RECT 4.855 0.440 5.295 0.580 ;
      RECT 5.155 0.440 5.295 0.920 ;
      RECT 5.155 0.780 5.595 0.920 ;
  END
END zisabl_and2_1

END LIBRARY
