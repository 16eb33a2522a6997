VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO zisabl_and2_2
  CLASS CORE ;
  FOREIGN zisabl_and2_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 25.760 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 22.225 0.900 22.395 1.230 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 24.985 0.900 25.155 1.230 ;
    END
  END A_N
  PIN B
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
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 17.625 0.900 17.795 1.615 ;
        RECT 19.005 0.900 19.175 1.615 ;
      LAYER met1 ;
        RECT 17.565 1.415 17.855 1.645 ;
        RECT 18.945 1.415 19.235 1.645 ;
        RECT 17.710 1.460 19.090 1.600 ;
    END
  END B_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.905 1.255 3.075 1.955 ;
        RECT 5.025 1.255 5.195 1.955 ;
        RECT 6.765 1.255 6.935 1.955 ;
        RECT 8.885 1.255 9.055 1.955 ;
        RECT 13.945 1.255 14.115 1.955 ;
        RECT 19.925 1.255 20.095 1.955 ;
        RECT 21.305 1.255 21.475 1.955 ;
        RECT 23.145 0.900 23.315 1.955 ;
        RECT 24.065 0.900 24.235 1.955 ;
      LAYER met1 ;
        RECT 2.845 1.755 3.135 1.985 ;
        RECT 4.965 1.755 5.255 1.985 ;
        RECT 6.705 1.755 6.995 1.985 ;
        RECT 8.825 1.755 9.115 1.985 ;
        RECT 13.885 1.755 14.175 1.985 ;
        RECT 19.865 1.755 20.155 1.985 ;
        RECT 21.245 1.755 21.535 1.985 ;
        RECT 23.085 1.755 23.375 1.985 ;
        RECT 24.005 1.755 24.295 1.985 ;
        RECT 0.070 1.800 24.150 1.940 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 25.760 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 25.760 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 25.950 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 25.760 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.625 1.785 0.795 2.295 ;
        RECT 1.985 0.415 2.155 2.295 ;
      LAYER met1 ;
        RECT 0.565 2.095 0.855 2.325 ;
        RECT 1.925 2.095 2.215 2.325 ;
        RECT 0.710 2.140 2.070 2.280 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 9.805 0.415 9.975 2.295 ;
        RECT 11.165 1.785 11.335 2.295 ;
      LAYER met1 ;
        RECT 9.745 2.095 10.035 2.325 ;
        RECT 11.105 2.095 11.395 2.325 ;
        RECT 9.890 2.140 11.250 2.280 ;
    END
  END Y_N
  OBS
    LAYER li1 ;
      RECT 0.195 1.785 0.365 2.720 ;
      RECT 0.410 1.105 0.580 1.585 ;
      RECT 0.950 1.105 1.120 1.585 ;
      RECT 1.165 0.000 1.335 0.745 ;
      RECT 1.165 1.785 1.335 2.720 ;
      RECT 1.475 0.900 1.645 1.275 ;
      RECT 2.325 0.900 2.495 1.275 ;
      RECT 2.565 0.000 2.735 0.745 ;
      RECT 2.565 1.785 2.735 2.720 ;
      RECT 3.245 0.415 3.415 2.115 ;
      RECT 3.625 0.900 3.795 1.615 ;
      RECT 3.965 0.415 4.135 0.935 ;
      RECT 3.965 1.785 4.135 2.720 ;
      RECT 4.305 0.900 4.475 1.615 ;
      RECT 4.685 0.415 4.855 2.115 ;
      RECT 5.365 1.785 5.535 2.720 ;
      RECT 5.540 1.105 5.710 1.615 ;
      RECT 5.540 1.105 6.420 1.275 ;
      RECT 6.425 1.785 6.595 2.720 ;
      RECT 7.105 0.415 7.275 2.115 ;
      RECT 7.485 0.900 7.655 1.615 ;
      RECT 7.825 0.415 7.995 0.935 ;
      RECT 7.825 1.785 7.995 2.720 ;
      RECT 8.165 0.900 8.335 1.615 ;
      RECT 8.545 0.415 8.715 2.115 ;
      RECT 9.225 0.000 9.395 0.745 ;
      RECT 9.225 1.785 9.395 2.720 ;
      RECT 9.465 0.900 9.635 1.275 ;
      RECT 10.315 0.900 10.485 1.275 ;
      RECT 10.625 0.000 10.795 0.745 ;
      RECT 10.625 1.785 10.795 2.720 ;
      RECT 10.840 1.105 11.010 1.585 ;
      RECT 11.380 1.105 11.550 1.585 ;
      RECT 11.595 1.785 11.765 2.720 ;
      RECT 11.595 0.000 11.765 0.745 ;
      RECT 11.935 0.000 12.105 1.230 ;
      RECT 12.275 0.415 12.445 0.745 ;
      RECT 12.835 0.415 13.005 0.745 ;
      RECT 13.050 1.255 13.220 2.720 ;
      RECT 13.390 0.415 13.560 2.115 ;
      RECT 14.285 1.785 14.455 2.720 ;
      RECT 14.485 0.415 14.655 1.275 ;
      RECT 15.105 0.415 15.275 0.745 ;
      RECT 15.905 0.415 16.075 0.935 ;
      RECT 16.585 0.415 16.755 2.295 ;
      RECT 17.285 0.415 17.455 2.295 ;
      RECT 17.965 0.415 18.135 0.935 ;
      RECT 18.665 0.415 18.835 0.935 ;
      RECT 19.385 0.415 19.555 1.275 ;
      RECT 19.385 1.785 19.555 2.720 ;
      RECT 20.265 0.415 20.435 2.115 ;
      RECT 20.605 0.000 20.775 1.230 ;
      RECT 20.945 0.000 21.115 0.745 ;
      RECT 20.945 1.785 21.115 2.720 ;
      RECT 21.645 0.415 21.815 2.115 ;
      RECT 22.565 0.415 22.735 1.275 ;
      RECT 23.485 0.000 23.655 0.745 ;
      RECT 23.485 1.785 23.655 2.720 ;
      RECT 24.445 0.415 24.615 1.275 ;
      RECT 24.445 1.785 24.615 2.295 ;
      RECT 25.325 0.415 25.495 2.295 ;
      RECT 0.000 -0.085 25.760 0.085 ;
      RECT 0.000 2.635 25.760 2.805 ;
    LAYER met1 ;
      RECT 0.350 1.075 0.640 1.305 ;
      RECT 0.890 1.075 1.180 1.305 ;
      RECT 1.415 1.075 1.705 1.305 ;
      RECT 2.265 1.075 2.555 1.305 ;
      RECT 3.185 1.075 3.475 1.305 ;
      RECT 3.565 1.415 3.855 1.645 ;
      RECT 3.905 0.735 4.195 0.965 ;
      RECT 4.245 1.415 4.535 1.645 ;
      RECT 4.625 1.075 4.915 1.305 ;
      RECT 5.910 1.120 6.050 1.600 ;
      RECT 5.480 1.415 5.770 1.645 ;
      RECT 6.190 1.075 6.480 1.305 ;
      RECT 6.305 0.440 6.445 0.920 ;
      RECT 5.845 0.380 6.165 0.640 ;
      RECT 6.585 0.720 6.905 0.980 ;
      RECT 7.045 1.075 7.335 1.305 ;
      RECT 7.425 1.415 7.715 1.645 ;
      RECT 7.765 0.735 8.055 0.965 ;
      RECT 8.105 1.415 8.395 1.645 ;
      RECT 8.485 1.075 8.775 1.305 ;
      RECT 9.405 1.075 9.695 1.305 ;
      RECT 10.255 1.075 10.545 1.305 ;
      RECT 10.780 1.075 11.070 1.305 ;
      RECT 11.320 1.075 11.610 1.305 ;
      RECT 12.215 0.395 12.505 0.625 ;
      RECT 12.775 0.395 13.065 0.625 ;
      RECT 13.330 0.735 13.620 0.965 ;
      RECT 14.425 1.075 14.715 1.305 ;
      RECT 15.045 0.395 15.335 0.625 ;
      RECT 15.845 0.735 16.135 0.965 ;
      RECT 16.525 2.095 16.815 2.325 ;
      RECT 17.225 2.095 17.515 2.325 ;
      RECT 17.905 0.735 18.195 0.965 ;
      RECT 18.605 0.735 18.895 0.965 ;
      RECT 19.325 1.075 19.615 1.305 ;
      RECT 20.205 0.395 20.495 0.625 ;
      RECT 21.585 1.075 21.875 1.305 ;
      RECT 22.505 1.075 22.795 1.305 ;
      RECT 24.385 1.075 24.675 1.305 ;
      RECT 24.385 2.095 24.675 2.325 ;
      RECT 25.265 2.095 25.555 2.325 ;
      RECT 0.495 1.120 5.980 1.260 ;
      RECT 3.710 1.460 5.625 1.600 ;
      RECT 0.070 0.780 6.375 0.920 ;
      RECT 5.980 1.460 8.250 1.600 ;
      RECT 6.335 1.120 11.465 1.260 ;
      RECT 6.375 0.440 20.350 0.580 ;
      RECT 0.070 0.440 6.005 0.580 ;
      RECT 6.745 0.780 18.750 0.920 ;
      RECT 14.570 1.120 21.730 1.260 ;
      RECT 16.670 2.140 25.410 2.280 ;
      RECT 22.650 1.120 24.530 1.260 ;
    LAYER met2 ;
      RECT 5.845 0.380 6.165 0.640 ;
      RECT 6.585 0.720 6.905 0.980 ;
      RECT 6.005 0.440 6.445 0.580 ;
      RECT 6.305 0.440 6.445 0.920 ;
      RECT 6.305 0.780 6.745 0.920 ;
  END
END zisabl_and2_2

END LIBRARY
