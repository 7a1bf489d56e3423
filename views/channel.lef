MACRO channel
  CLASS BLOCK ;
  FOREIGN channel ;
  ORIGIN -5.000 0.000 ;
  SIZE 511.750 BY 173.555 ;
  PIN IN
    DIRECTION INOUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 225.000000 ;
    ANTENNADIFFAREA 11.552800 ;
    PORT
      LAYER met4 ;
        RECT 508.680 0.000 509.020 8.840 ;
    END
  END IN
  PIN CAL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 509.380 0.000 509.720 9.540 ;
    END
  END CAL
  PIN IREF
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 20.000000 ;
    ANTENNADIFFAREA 1.160000 ;
    PORT
      LAYER met4 ;
        RECT 510.080 0.000 510.420 7.440 ;
    END
  END IREF
  PIN RF25
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.500000 ;
    PORT
      LAYER met4 ;
        RECT 510.780 0.000 511.120 3.940 ;
    END
  END RF25
  PIN S0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 3.000000 ;
    PORT
      LAYER met4 ;
        RECT 511.480 0.000 511.820 6.040 ;
    END
  END S0
  PIN S1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 6.000000 ;
    PORT
      LAYER met4 ;
        RECT 512.180 0.000 512.520 2.540 ;
    END
  END S1
  PIN S2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 18.000000 ;
    PORT
      LAYER met4 ;
        RECT 512.880 0.000 513.220 1.840 ;
    END
  END S2
  PIN AP
    DIRECTION INOUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 334.299988 ;
    ANTENNADIFFAREA 68.150002 ;
    PORT
      LAYER met4 ;
        RECT 513.580 0.000 513.920 3.240 ;
    END
  END AP
  PIN AN
    DIRECTION INOUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 334.299988 ;
    ANTENNADIFFAREA 68.150002 ;
    PORT
      LAYER met4 ;
        RECT 514.280 0.000 514.620 6.740 ;
    END
  END AN
  PIN DOUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.740000 ;
    PORT
      LAYER met4 ;
        RECT 514.980 0.000 515.320 8.140 ;
    END
  END DOUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 515.680 0.000 516.020 5.340 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 516.380 0.000 516.720 4.640 ;
    END
  END VSS
  OBS
      LAYER nwell ;
        RECT 17.960 15.500 486.250 169.270 ;
      LAYER li1 ;
        RECT 18.480 12.785 485.730 168.785 ;
      LAYER met1 ;
        RECT 18.480 12.800 485.730 168.825 ;
      LAYER met2 ;
        RECT 7.610 1.815 500.090 173.555 ;
      LAYER met3 ;
        RECT 5.000 1.830 516.750 173.540 ;
      LAYER met4 ;
        RECT 5.395 9.940 516.720 173.540 ;
        RECT 5.395 9.240 508.980 9.940 ;
        RECT 5.395 1.840 508.280 9.240 ;
        RECT 510.120 8.540 516.720 9.940 ;
        RECT 510.120 7.840 514.580 8.540 ;
        RECT 510.820 7.140 514.580 7.840 ;
        RECT 510.820 6.440 513.880 7.140 ;
        RECT 510.820 4.340 511.080 6.440 ;
        RECT 512.220 3.640 513.880 6.440 ;
        RECT 515.720 5.740 516.720 8.540 ;
        RECT 516.420 5.040 516.720 5.740 ;
        RECT 512.220 2.940 513.180 3.640 ;
        RECT 512.920 2.240 513.180 2.940 ;
  END
END channel
END LIBRARY

