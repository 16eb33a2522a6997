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
        RECT 19.005 0.900 19.175 1.230 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 21.765 0.900 21.935 1.230 ;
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
        RECT 14.865 0.900 15.035 1.615 ;
        RECT 16.245 0.900 16.415 1.615 ;
      LAYER met1 ;
        RECT 14.805 1.415 15.095 1.645 ;
        RECT 16.185 1.415 16.475 1.645 ;
        RECT 14.950 1.460 16.330 1.600 ;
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
        RECT 19.925 0.900 20.095 1.955 ;
        RECT 20.845 0.900 21.015 1.955 ;
        RECT 22.685 1.255 22.855 1.955 ;
      LAYER met1 ;
        RECT 1.925 1.755 2.215 1.985 ;
        RECT 7.445 1.755 7.735 1.985 ;
        RECT 11.585 1.755 11.875 1.985 ;
        RECT 19.865 1.755 20.155 1.985 ;
        RECT 20.785 1.755 21.075 1.985 ;
        RECT 22.625 1.755 22.915 1.985 ;
        RECT 0.070 1.800 22.770 1.940 ;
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
      RECT 9.460 0.415 9.630 0.935 ;
      RECT 9.675 1.255 9.845 2.720 ;
      RECT 9.890 0.415 10.060 0.745 ;
      RECT 10.450 0.415 10.620 0.745 ;
      RECT 10.790 0.000 10.960 1.230 ;
      RECT 11.130 0.000 11.300 0.745 ;
      RECT 11.130 1.785 11.300 2.720 ;
      RECT 11.985 0.415 12.155 2.115 ;
      RECT 12.805 0.415 12.975 0.745 ;
      RECT 13.605 0.415 13.775 0.935 ;
      RECT 14.285 0.415 14.455 2.295 ;
      RECT 15.205 0.415 15.375 0.935 ;
      RECT 15.865 0.415 16.035 1.275 ;
      RECT 16.585 0.415 16.755 0.935 ;
      RECT 17.145 0.000 17.315 0.745 ;
      RECT 17.485 0.000 17.655 1.230 ;
      RECT 17.825 0.415 17.995 0.745 ;
      RECT 18.665 0.415 18.835 1.275 ;
      RECT 19.345 0.415 19.515 1.275 ;
      RECT 20.165 0.000 20.335 0.745 ;
      RECT 21.185 0.415 21.355 1.275 ;
      RECT 22.105 0.415 22.275 2.295 ;
      RECT 23.025 1.785 23.195 2.720 ;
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
      RECT 9.400 0.735 9.690 0.965 ;
      RECT 9.830 0.395 10.120 0.625 ;
      RECT 10.390 0.395 10.680 0.625 ;
      RECT 11.925 1.075 12.215 1.305 ;
      RECT 12.745 0.395 13.035 0.625 ;
      RECT 13.545 0.735 13.835 0.965 ;
      RECT 14.225 2.095 14.515 2.325 ;
      RECT 15.145 0.735 15.435 0.965 ;
      RECT 15.805 1.075 16.095 1.305 ;
      RECT 16.525 0.735 16.815 0.965 ;
      RECT 17.765 0.395 18.055 0.625 ;
      RECT 18.605 1.075 18.895 1.305 ;
      RECT 19.285 1.075 19.575 1.305 ;
      RECT 21.125 1.075 21.415 1.305 ;
      RECT 22.045 2.095 22.335 2.325 ;
      RECT 0.495 1.120 4.830 1.260 ;
      RECT 2.790 1.460 4.475 1.600 ;
      RECT 0.070 0.780 5.225 0.920 ;
      RECT 4.830 1.460 6.870 1.600 ;
      RECT 5.185 1.120 9.165 1.260 ;
      RECT 5.225 0.440 17.910 0.580 ;
      RECT 0.070 0.440 4.855 0.580 ;
      RECT 5.595 0.780 16.670 0.920 ;
      RECT 12.070 1.120 18.750 1.260 ;
      RECT 14.370 2.140 22.190 2.280 ;
      RECT 19.430 1.120 21.270 1.260 ;
    LAYER met2 ;
      RECT 4.695 0.380 5.015 0.640 ;
      RECT 5.435 0.720 5.755 0.980 ;
      RECT 4.855 0.440 5.295 0.580 ;
      RECT 5.155 0.440 5.295 0.920 ;
      RECT 5.155 0.780 5.595 0.920 ;
  END
END zisabl_and2_1

END LIBRARY
