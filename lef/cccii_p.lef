# cccii_p, written by crocus.export.lef from the GDS of the cell
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cccii_p
  CLASS BLOCK ;
  FOREIGN cccii_p ;
  ORIGIN 0.000 0.000 ;
  SIZE 66.650 BY 358.000 ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 0.420 195.765 0.840 196.095 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 0.420 159.855 0.840 160.185 ;
    END
  END vss
  PIN y
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 0.420 240.495 0.840 240.825 ;
    END
  END y
  PIN x
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 0.420 237.345 0.840 237.675 ;
    END
  END x
  PIN z
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 0.420 239.865 0.840 240.195 ;
    END
  END z
  PIN ib
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 0.420 161.745 0.840 162.075 ;
    END
  END ib
  OBS
    LAYER li1 ;
      RECT 1.900 0.315 41.100 0.485 ;
      RECT 1.900 0.485 2.070 6.715 ;
      RECT 40.930 0.485 41.100 6.885 ;
      RECT 12.870 1.115 39.720 1.285 ;
      RECT 12.530 1.515 12.700 4.515 ;
      RECT 14.810 1.515 14.980 4.515 ;
      RECT 19.370 1.515 19.540 4.515 ;
      RECT 23.930 1.515 24.100 4.515 ;
      RECT 28.490 1.515 28.660 4.515 ;
      RECT 33.050 1.515 33.220 4.515 ;
      RECT 37.610 1.515 37.780 4.515 ;
      RECT 39.890 1.515 40.060 4.515 ;
      RECT 17.090 2.145 17.260 4.885 ;
      RECT 21.650 2.145 21.820 5.285 ;
      RECT 26.210 2.145 26.380 5.685 ;
      RECT 30.770 2.145 30.940 5.285 ;
      RECT 35.330 2.145 35.500 4.885 ;
      RECT 15.080 5.915 37.510 6.085 ;
      RECT 1.900 6.715 40.930 6.885 ;
      RECT 1.900 9.115 27.340 9.285 ;
      RECT 1.900 9.285 2.070 13.915 ;
      RECT 27.170 9.285 27.340 14.085 ;
      RECT 12.830 9.915 26.080 10.085 ;
      RECT 12.530 10.315 12.700 12.010 ;
      RECT 14.810 10.315 14.980 12.010 ;
      RECT 19.370 10.315 19.540 12.010 ;
      RECT 23.930 10.315 24.100 12.010 ;
      RECT 26.210 10.315 26.380 12.010 ;
      RECT 17.090 11.000 17.260 12.485 ;
      RECT 21.650 11.000 21.820 12.885 ;
      RECT 15.040 13.115 23.870 13.285 ;
      RECT 1.900 13.915 27.170 14.085 ;
      RECT 1.900 16.315 18.310 16.485 ;
      RECT 1.900 16.485 2.070 24.315 ;
      RECT 18.140 16.485 18.310 24.485 ;
      RECT 12.920 17.115 16.990 17.285 ;
      RECT 12.530 17.515 12.700 22.955 ;
      RECT 13.310 17.515 13.480 22.955 ;
      RECT 14.870 17.515 15.040 22.955 ;
      RECT 16.430 17.515 16.600 22.955 ;
      RECT 17.210 17.515 17.380 22.955 ;
      RECT 14.090 18.205 14.260 23.285 ;
      RECT 15.650 18.205 15.820 23.285 ;
      RECT 13.600 23.515 16.310 23.685 ;
      RECT 1.900 24.315 18.140 24.485 ;
      RECT 1.900 26.715 18.310 26.885 ;
      RECT 1.900 26.885 2.070 34.715 ;
      RECT 18.140 26.885 18.310 34.885 ;
      RECT 12.920 27.515 16.990 27.685 ;
      RECT 12.530 27.915 12.700 33.355 ;
      RECT 13.310 27.915 13.480 33.355 ;
      RECT 14.870 27.915 15.040 33.355 ;
      RECT 16.430 27.915 16.600 33.355 ;
      RECT 17.210 27.915 17.380 33.355 ;
      RECT 14.090 28.605 14.260 33.685 ;
      RECT 15.650 28.605 15.820 33.685 ;
      RECT 13.600 33.915 16.310 34.085 ;
      RECT 1.900 34.715 18.140 34.885 ;
      RECT 1.900 37.115 22.610 37.285 ;
      RECT 1.900 37.285 2.070 40.715 ;
      RECT 22.440 37.285 22.610 40.885 ;
      RECT 12.760 37.915 21.590 38.085 ;
      RECT 12.530 38.315 12.700 39.295 ;
      RECT 14.810 38.315 14.980 39.295 ;
      RECT 19.370 38.315 19.540 39.295 ;
      RECT 21.650 38.315 21.820 39.295 ;
      RECT 17.090 38.965 17.260 39.685 ;
      RECT 15.140 39.915 19.210 40.085 ;
      RECT 1.900 40.715 22.440 40.885 ;
      RECT 1.900 43.115 63.460 43.285 ;
      RECT 1.900 43.285 2.070 47.115 ;
      RECT 63.290 43.285 63.460 47.285 ;
      RECT 12.810 43.915 62.100 44.085 ;
      RECT 12.530 44.315 12.700 45.295 ;
      RECT 20.810 44.315 20.980 45.295 ;
      RECT 37.370 44.315 37.540 45.295 ;
      RECT 53.930 44.315 54.100 45.295 ;
      RECT 62.210 44.315 62.380 45.295 ;
      RECT 29.090 44.965 29.260 45.685 ;
      RECT 45.650 44.965 45.820 46.085 ;
      RECT 21.140 46.315 53.770 46.485 ;
      RECT 1.900 47.115 63.290 47.285 ;
      RECT 1.900 49.515 18.740 49.685 ;
      RECT 1.900 49.685 2.070 53.115 ;
      RECT 18.570 49.685 18.740 53.285 ;
      RECT 12.800 50.315 17.550 50.485 ;
      RECT 12.530 50.715 12.700 51.695 ;
      RECT 13.810 50.715 13.980 51.695 ;
      RECT 16.370 50.715 16.540 51.695 ;
      RECT 17.650 50.715 17.820 51.695 ;
      RECT 15.090 51.365 15.260 52.085 ;
      RECT 14.160 52.315 16.190 52.485 ;
      RECT 1.900 53.115 18.570 53.285 ;
      RECT 1.900 55.515 22.610 55.685 ;
      RECT 1.900 55.685 2.070 59.115 ;
      RECT 22.440 55.685 22.610 59.285 ;
      RECT 12.760 56.315 21.590 56.485 ;
      RECT 12.530 56.715 12.700 57.755 ;
      RECT 14.810 56.715 14.980 57.755 ;
      RECT 19.370 56.715 19.540 57.755 ;
      RECT 21.650 56.715 21.820 57.755 ;
      RECT 17.090 57.425 17.260 58.085 ;
      RECT 15.140 58.315 19.210 58.485 ;
      RECT 1.900 59.115 22.440 59.285 ;
      RECT 1.900 61.515 22.180 61.685 ;
      RECT 1.900 61.685 2.070 65.515 ;
      RECT 22.010 61.685 22.180 65.685 ;
      RECT 17.170 62.315 20.900 62.485 ;
      RECT 16.810 62.715 16.980 63.695 ;
      RECT 12.530 63.365 12.700 64.085 ;
      RECT 21.090 63.365 21.260 64.485 ;
      RECT 12.890 64.715 16.620 64.885 ;
      RECT 1.900 65.515 22.010 65.685 ;
      RECT 1.900 67.915 21.320 68.085 ;
      RECT 1.900 68.085 2.070 72.715 ;
      RECT 21.150 68.085 21.320 72.885 ;
      RECT 15.090 68.715 15.260 71.075 ;
      RECT 17.650 68.715 17.820 71.075 ;
      RECT 12.530 69.045 12.700 71.285 ;
      RECT 13.810 69.045 13.980 71.285 ;
      RECT 16.370 69.045 16.540 71.685 ;
      RECT 18.930 69.045 19.100 71.285 ;
      RECT 20.210 69.045 20.380 71.285 ;
      RECT 12.890 71.915 20.020 72.085 ;
      RECT 1.900 72.715 21.150 72.885 ;
      RECT 1.900 75.115 39.380 75.285 ;
      RECT 1.900 75.285 2.070 89.515 ;
      RECT 39.210 75.285 39.380 89.685 ;
      RECT 12.840 75.915 37.990 76.085 ;
      RECT 12.530 76.315 12.700 86.805 ;
      RECT 13.810 76.315 13.980 86.805 ;
      RECT 16.370 76.315 16.540 86.805 ;
      RECT 18.930 76.315 19.100 86.805 ;
      RECT 21.490 76.315 21.660 86.805 ;
      RECT 24.050 76.315 24.220 86.805 ;
      RECT 26.610 76.315 26.780 86.805 ;
      RECT 29.170 76.315 29.340 86.805 ;
      RECT 31.730 76.315 31.900 86.805 ;
      RECT 34.290 76.315 34.460 86.805 ;
      RECT 36.850 76.315 37.020 86.805 ;
      RECT 38.130 76.315 38.300 86.805 ;
      RECT 15.090 76.955 15.260 86.885 ;
      RECT 17.650 76.955 17.820 87.285 ;
      RECT 20.210 76.955 20.380 87.685 ;
      RECT 22.770 76.955 22.940 87.285 ;
      RECT 25.330 76.955 25.500 87.285 ;
      RECT 27.890 76.955 28.060 87.685 ;
      RECT 30.450 76.955 30.620 87.285 ;
      RECT 33.010 76.955 33.180 88.085 ;
      RECT 35.570 76.955 35.740 88.485 ;
      RECT 14.200 88.715 36.630 88.885 ;
      RECT 1.900 89.515 39.210 89.685 ;
      RECT 1.900 91.915 18.740 92.085 ;
      RECT 1.900 92.085 2.070 97.115 ;
      RECT 18.570 92.085 18.740 97.285 ;
      RECT 12.800 92.715 17.550 92.885 ;
      RECT 12.530 93.115 12.700 95.695 ;
      RECT 13.810 93.115 13.980 95.695 ;
      RECT 16.370 93.115 16.540 95.695 ;
      RECT 17.650 93.115 17.820 95.695 ;
      RECT 15.090 93.665 15.260 95.695 ;
      RECT 14.160 96.315 16.190 96.485 ;
      RECT 1.900 97.115 18.570 97.285 ;
      RECT 1.900 99.515 18.310 99.685 ;
      RECT 1.900 99.685 2.070 107.515 ;
      RECT 18.140 99.685 18.310 107.685 ;
      RECT 12.920 100.315 16.990 100.485 ;
      RECT 12.530 100.715 12.700 106.155 ;
      RECT 13.310 100.715 13.480 106.155 ;
      RECT 14.870 100.715 15.040 106.155 ;
      RECT 16.430 100.715 16.600 106.155 ;
      RECT 17.210 100.715 17.380 106.155 ;
      RECT 14.090 101.405 14.260 106.485 ;
      RECT 15.650 101.405 15.820 106.485 ;
      RECT 13.600 106.715 16.310 106.885 ;
      RECT 1.900 107.515 18.140 107.685 ;
      RECT 1.900 109.915 30.780 110.085 ;
      RECT 1.900 110.085 2.070 113.915 ;
      RECT 30.610 110.085 30.780 114.085 ;
      RECT 12.850 110.715 29.500 110.885 ;
      RECT 12.530 111.115 12.700 112.685 ;
      RECT 16.810 111.115 16.980 112.685 ;
      RECT 25.370 111.115 25.540 112.685 ;
      RECT 29.650 111.115 29.820 112.685 ;
      RECT 21.090 111.675 21.260 112.885 ;
      RECT 17.100 113.115 25.250 113.285 ;
      RECT 1.900 113.915 30.610 114.085 ;
      RECT 0.610 116.315 39.810 116.485 ;
      RECT 0.610 116.485 0.780 142.315 ;
      RECT 39.640 116.485 39.810 142.485 ;
      RECT 1.900 117.515 18.310 117.685 ;
      RECT 1.900 117.685 2.070 125.515 ;
      RECT 18.140 117.685 18.310 125.685 ;
      RECT 12.920 118.315 16.990 118.485 ;
      RECT 12.530 118.715 12.700 124.155 ;
      RECT 13.310 118.715 13.480 124.155 ;
      RECT 14.870 118.715 15.040 124.155 ;
      RECT 16.430 118.715 16.600 124.155 ;
      RECT 17.210 118.715 17.380 124.155 ;
      RECT 14.090 119.405 14.260 124.485 ;
      RECT 15.650 119.405 15.820 124.485 ;
      RECT 13.600 124.715 16.310 124.885 ;
      RECT 1.900 125.515 18.140 125.685 ;
      RECT 1.900 127.915 38.520 128.085 ;
      RECT 1.900 128.085 2.070 141.115 ;
      RECT 38.350 128.085 38.520 141.285 ;
      RECT 12.860 128.715 37.330 128.885 ;
      RECT 12.530 129.115 12.700 139.605 ;
      RECT 14.810 129.115 14.980 139.605 ;
      RECT 19.370 129.115 19.540 139.605 ;
      RECT 20.090 129.115 20.260 139.605 ;
      RECT 24.650 129.115 24.820 139.605 ;
      RECT 25.370 129.115 25.540 139.605 ;
      RECT 29.930 129.115 30.100 139.605 ;
      RECT 30.650 129.115 30.820 139.605 ;
      RECT 35.210 129.115 35.380 139.605 ;
      RECT 37.490 129.115 37.660 139.605 ;
      RECT 17.090 129.755 17.260 139.685 ;
      RECT 22.370 129.755 22.540 140.085 ;
      RECT 27.650 129.755 27.820 140.085 ;
      RECT 32.930 129.755 33.100 139.685 ;
      RECT 15.070 140.315 35.120 140.485 ;
      RECT 1.900 141.115 38.350 141.285 ;
      RECT 0.610 142.315 39.640 142.485 ;
      RECT 1.900 144.715 18.740 144.885 ;
      RECT 1.900 144.885 2.070 149.915 ;
      RECT 18.570 144.885 18.740 150.085 ;
      RECT 12.800 145.515 17.550 145.685 ;
      RECT 12.530 145.915 12.700 148.495 ;
      RECT 13.810 145.915 13.980 148.495 ;
      RECT 16.370 145.915 16.540 148.495 ;
      RECT 17.650 145.915 17.820 148.495 ;
      RECT 15.090 146.465 15.260 148.495 ;
      RECT 14.160 149.115 16.190 149.285 ;
      RECT 1.900 149.915 18.570 150.085 ;
      RECT 1.900 152.315 18.740 152.485 ;
      RECT 1.900 152.485 2.070 165.515 ;
      RECT 18.570 152.485 18.740 165.685 ;
      RECT 12.800 153.115 17.550 153.285 ;
      RECT 12.530 153.515 12.700 164.005 ;
      RECT 13.810 153.515 13.980 164.005 ;
      RECT 16.370 153.515 16.540 164.005 ;
      RECT 17.650 153.515 17.820 164.005 ;
      RECT 15.090 154.155 15.260 164.085 ;
      RECT 14.160 164.715 16.190 164.885 ;
      RECT 1.900 165.515 18.570 165.685 ;
      RECT 1.900 167.915 36.370 168.085 ;
      RECT 1.900 168.085 2.070 173.115 ;
      RECT 36.200 168.085 36.370 173.285 ;
      RECT 12.800 168.715 35.230 168.885 ;
      RECT 12.530 169.115 12.700 171.695 ;
      RECT 14.810 169.115 14.980 171.695 ;
      RECT 19.370 169.115 19.540 171.695 ;
      RECT 23.930 169.115 24.100 171.695 ;
      RECT 28.490 169.115 28.660 171.695 ;
      RECT 33.050 169.115 33.220 171.695 ;
      RECT 35.330 169.115 35.500 171.695 ;
      RECT 17.090 169.665 17.260 171.695 ;
      RECT 21.650 169.665 21.820 172.085 ;
      RECT 26.210 169.665 26.380 172.085 ;
      RECT 30.770 169.665 30.940 171.695 ;
      RECT 15.180 172.315 32.850 172.485 ;
      RECT 1.900 173.115 36.200 173.285 ;
      RECT 1.900 175.515 26.480 175.685 ;
      RECT 1.900 175.685 2.070 179.915 ;
      RECT 26.310 175.685 26.480 180.085 ;
      RECT 12.900 176.315 25.130 176.485 ;
      RECT 12.530 176.715 12.700 178.285 ;
      RECT 13.810 176.715 13.980 178.285 ;
      RECT 16.370 176.715 16.540 178.285 ;
      RECT 18.930 176.715 19.100 178.285 ;
      RECT 21.490 176.715 21.660 178.285 ;
      RECT 24.050 176.715 24.220 178.285 ;
      RECT 25.330 176.715 25.500 178.285 ;
      RECT 15.090 177.275 15.260 178.485 ;
      RECT 17.650 177.275 17.820 178.885 ;
      RECT 20.210 177.275 20.380 178.885 ;
      RECT 22.770 177.275 22.940 178.485 ;
      RECT 14.090 179.115 23.940 179.285 ;
      RECT 1.900 179.915 26.310 180.085 ;
      RECT 1.900 182.315 21.320 182.485 ;
      RECT 1.900 182.485 2.070 185.915 ;
      RECT 21.150 182.485 21.320 186.085 ;
      RECT 15.090 183.115 15.260 184.465 ;
      RECT 17.650 183.115 17.820 184.465 ;
      RECT 12.530 183.455 12.700 184.485 ;
      RECT 13.810 183.455 13.980 184.485 ;
      RECT 16.370 183.455 16.540 184.885 ;
      RECT 18.930 183.455 19.100 184.485 ;
      RECT 20.210 183.455 20.380 184.485 ;
      RECT 12.890 185.115 20.020 185.285 ;
      RECT 1.900 185.915 21.150 186.085 ;
      RECT 1.900 188.315 23.900 188.485 ;
      RECT 1.900 188.485 2.070 201.915 ;
      RECT 23.730 188.485 23.900 202.085 ;
      RECT 12.810 189.115 22.660 189.285 ;
      RECT 12.530 189.515 12.700 200.005 ;
      RECT 13.810 189.515 13.980 200.005 ;
      RECT 16.370 189.515 16.540 200.005 ;
      RECT 18.930 189.515 19.100 200.005 ;
      RECT 21.490 189.515 21.660 200.005 ;
      RECT 22.770 189.515 22.940 200.005 ;
      RECT 15.090 190.155 15.260 200.085 ;
      RECT 17.650 190.155 17.820 200.485 ;
      RECT 20.210 190.155 20.380 200.885 ;
      RECT 14.170 201.115 21.300 201.285 ;
      RECT 1.900 201.915 23.730 202.085 ;
      RECT 1.900 204.315 18.310 204.485 ;
      RECT 1.900 204.485 2.070 211.515 ;
      RECT 18.140 204.485 18.310 211.685 ;
      RECT 15.190 205.115 16.880 205.285 ;
      RECT 14.810 205.515 14.980 209.945 ;
      RECT 12.530 206.215 12.700 210.085 ;
      RECT 17.090 206.215 17.260 210.485 ;
      RECT 12.910 210.715 14.600 210.885 ;
      RECT 1.900 211.515 18.140 211.685 ;
      RECT 1.900 213.915 16.160 214.085 ;
      RECT 1.900 214.085 2.070 219.115 ;
      RECT 15.990 214.085 16.160 219.285 ;
      RECT 14.200 214.715 14.870 214.885 ;
      RECT 13.810 215.115 13.980 217.695 ;
      RECT 12.530 215.665 12.700 217.695 ;
      RECT 15.090 215.665 15.260 218.085 ;
      RECT 12.920 218.315 13.590 218.485 ;
      RECT 1.900 219.115 15.990 219.285 ;
      RECT 1.900 221.515 16.160 221.685 ;
      RECT 1.900 221.685 2.070 225.915 ;
      RECT 15.990 221.685 16.160 226.085 ;
      RECT 14.200 222.315 14.870 222.485 ;
      RECT 13.810 222.715 13.980 224.285 ;
      RECT 12.530 223.275 12.700 224.485 ;
      RECT 15.090 223.275 15.260 224.885 ;
      RECT 12.920 225.115 13.590 225.285 ;
      RECT 1.900 225.915 15.990 226.085 ;
      RECT 1.900 228.315 53.140 228.485 ;
      RECT 1.900 228.485 2.070 237.115 ;
      RECT 52.970 228.485 53.140 237.285 ;
      RECT 12.780 229.115 51.870 229.285 ;
      RECT 15.140 229.515 15.310 235.355 ;
      RECT 16.400 229.515 16.570 235.355 ;
      RECT 19.100 229.515 19.270 235.355 ;
      RECT 20.360 229.515 20.530 235.355 ;
      RECT 23.060 229.515 23.230 235.355 ;
      RECT 24.320 229.515 24.490 235.355 ;
      RECT 27.020 229.515 27.190 235.355 ;
      RECT 28.280 229.515 28.450 235.355 ;
      RECT 30.980 229.515 31.150 235.355 ;
      RECT 32.240 229.515 32.410 235.355 ;
      RECT 33.500 229.515 33.670 235.355 ;
      RECT 36.200 229.515 36.370 235.355 ;
      RECT 37.460 229.515 37.630 235.355 ;
      RECT 40.160 229.515 40.330 235.355 ;
      RECT 41.420 229.515 41.590 235.355 ;
      RECT 44.120 229.515 44.290 235.355 ;
      RECT 45.380 229.515 45.550 235.355 ;
      RECT 48.080 229.515 48.250 235.355 ;
      RECT 49.340 229.515 49.510 235.355 ;
      RECT 12.530 229.915 12.700 235.355 ;
      RECT 13.160 229.915 13.330 235.355 ;
      RECT 14.420 229.915 14.590 235.355 ;
      RECT 17.120 229.915 17.290 235.355 ;
      RECT 18.380 229.915 18.550 235.355 ;
      RECT 21.080 229.915 21.250 235.355 ;
      RECT 22.340 229.915 22.510 235.355 ;
      RECT 25.040 229.915 25.210 235.355 ;
      RECT 26.300 229.915 26.470 235.355 ;
      RECT 29.000 229.915 29.170 235.355 ;
      RECT 30.260 229.915 30.430 235.355 ;
      RECT 34.220 229.915 34.390 235.355 ;
      RECT 35.480 229.915 35.650 235.355 ;
      RECT 38.180 229.915 38.350 235.355 ;
      RECT 39.440 229.915 39.610 235.355 ;
      RECT 42.140 229.915 42.310 235.355 ;
      RECT 43.400 229.915 43.570 235.355 ;
      RECT 46.100 229.915 46.270 235.355 ;
      RECT 47.360 229.915 47.530 235.355 ;
      RECT 50.060 229.915 50.230 235.355 ;
      RECT 51.320 229.915 51.490 235.355 ;
      RECT 51.950 229.915 52.120 235.355 ;
      RECT 13.790 230.605 13.960 235.685 ;
      RECT 15.770 230.605 15.940 236.085 ;
      RECT 17.750 230.605 17.920 235.685 ;
      RECT 19.730 230.605 19.900 236.085 ;
      RECT 21.710 230.605 21.880 235.685 ;
      RECT 23.690 230.605 23.860 236.085 ;
      RECT 25.670 230.605 25.840 235.685 ;
      RECT 27.650 230.605 27.820 236.085 ;
      RECT 29.630 230.605 29.800 235.685 ;
      RECT 31.610 230.605 31.780 236.085 ;
      RECT 32.870 230.605 33.040 236.085 ;
      RECT 34.850 230.605 35.020 235.685 ;
      RECT 36.830 230.605 37.000 236.085 ;
      RECT 38.810 230.605 38.980 235.685 ;
      RECT 40.790 230.605 40.960 236.085 ;
      RECT 42.770 230.605 42.940 235.685 ;
      RECT 44.750 230.605 44.920 236.085 ;
      RECT 46.730 230.605 46.900 235.685 ;
      RECT 48.710 230.605 48.880 236.085 ;
      RECT 50.690 230.605 50.860 235.685 ;
      RECT 13.460 236.315 51.190 236.485 ;
      RECT 1.900 237.115 52.970 237.285 ;
      RECT 1.260 243.115 59.800 243.285 ;
      RECT 1.260 243.285 1.430 253.515 ;
      RECT 59.630 243.285 59.800 253.685 ;
      RECT 1.900 243.915 59.160 244.085 ;
      RECT 1.900 244.085 2.070 252.715 ;
      RECT 58.990 244.085 59.160 252.885 ;
      RECT 12.870 244.715 58.080 244.885 ;
      RECT 15.590 245.115 15.760 250.955 ;
      RECT 17.150 245.115 17.320 250.955 ;
      RECT 20.150 245.115 20.320 250.955 ;
      RECT 21.710 245.115 21.880 250.955 ;
      RECT 24.710 245.115 24.880 250.955 ;
      RECT 26.270 245.115 26.440 250.955 ;
      RECT 29.270 245.115 29.440 250.955 ;
      RECT 30.830 245.115 31.000 250.955 ;
      RECT 33.830 245.115 34.000 250.955 ;
      RECT 35.390 245.115 35.560 250.955 ;
      RECT 36.950 245.115 37.120 250.955 ;
      RECT 39.950 245.115 40.120 250.955 ;
      RECT 41.510 245.115 41.680 250.955 ;
      RECT 44.510 245.115 44.680 250.955 ;
      RECT 46.070 245.115 46.240 250.955 ;
      RECT 49.070 245.115 49.240 250.955 ;
      RECT 50.630 245.115 50.800 250.955 ;
      RECT 53.630 245.115 53.800 250.955 ;
      RECT 55.190 245.115 55.360 250.955 ;
      RECT 12.530 245.515 12.700 250.955 ;
      RECT 13.310 245.515 13.480 250.955 ;
      RECT 14.870 245.515 15.040 250.955 ;
      RECT 17.870 245.515 18.040 250.955 ;
      RECT 19.430 245.515 19.600 250.955 ;
      RECT 22.430 245.515 22.600 250.955 ;
      RECT 23.990 245.515 24.160 250.955 ;
      RECT 26.990 245.515 27.160 250.955 ;
      RECT 28.550 245.515 28.720 250.955 ;
      RECT 31.550 245.515 31.720 250.955 ;
      RECT 33.110 245.515 33.280 250.955 ;
      RECT 37.670 245.515 37.840 250.955 ;
      RECT 39.230 245.515 39.400 250.955 ;
      RECT 42.230 245.515 42.400 250.955 ;
      RECT 43.790 245.515 43.960 250.955 ;
      RECT 46.790 245.515 46.960 250.955 ;
      RECT 48.350 245.515 48.520 250.955 ;
      RECT 51.350 245.515 51.520 250.955 ;
      RECT 52.910 245.515 53.080 250.955 ;
      RECT 55.910 245.515 56.080 250.955 ;
      RECT 57.470 245.515 57.640 250.955 ;
      RECT 58.250 245.515 58.420 250.955 ;
      RECT 14.090 246.205 14.260 251.285 ;
      RECT 16.370 246.205 16.540 251.685 ;
      RECT 18.650 246.205 18.820 251.285 ;
      RECT 20.930 246.205 21.100 251.685 ;
      RECT 23.210 246.205 23.380 251.285 ;
      RECT 25.490 246.205 25.660 251.685 ;
      RECT 27.770 246.205 27.940 251.285 ;
      RECT 30.050 246.205 30.220 251.685 ;
      RECT 32.330 246.205 32.500 251.285 ;
      RECT 34.610 246.205 34.780 251.685 ;
      RECT 36.170 246.205 36.340 251.685 ;
      RECT 38.450 246.205 38.620 251.285 ;
      RECT 40.730 246.205 40.900 251.685 ;
      RECT 43.010 246.205 43.180 251.285 ;
      RECT 45.290 246.205 45.460 251.685 ;
      RECT 47.570 246.205 47.740 251.285 ;
      RECT 49.850 246.205 50.020 251.685 ;
      RECT 52.130 246.205 52.300 251.285 ;
      RECT 54.410 246.205 54.580 251.685 ;
      RECT 56.690 246.205 56.860 251.285 ;
      RECT 13.550 251.915 57.400 252.085 ;
      RECT 1.900 252.715 58.990 252.885 ;
      RECT 1.260 253.515 59.630 253.685 ;
      RECT 1.900 259.515 22.180 259.685 ;
      RECT 1.900 259.685 2.070 263.515 ;
      RECT 22.010 259.685 22.180 263.685 ;
      RECT 17.170 260.315 20.900 260.485 ;
      RECT 16.810 260.715 16.980 261.695 ;
      RECT 12.530 261.365 12.700 262.085 ;
      RECT 21.090 261.365 21.260 262.485 ;
      RECT 12.890 262.715 16.620 262.885 ;
      RECT 1.900 263.515 22.010 263.685 ;
      RECT 1.900 265.915 32.070 266.085 ;
      RECT 1.900 266.085 2.070 271.115 ;
      RECT 31.900 266.085 32.070 271.285 ;
      RECT 12.900 266.715 30.570 266.885 ;
      RECT 12.530 267.115 12.700 268.810 ;
      RECT 14.810 267.115 14.980 268.810 ;
      RECT 19.370 267.115 19.540 268.810 ;
      RECT 23.930 267.115 24.100 268.810 ;
      RECT 28.490 267.115 28.660 268.810 ;
      RECT 30.770 267.115 30.940 268.810 ;
      RECT 17.090 267.800 17.260 269.285 ;
      RECT 21.650 267.800 21.820 269.685 ;
      RECT 26.210 267.800 26.380 270.085 ;
      RECT 15.110 270.315 28.360 270.485 ;
      RECT 1.900 271.115 31.900 271.285 ;
      RECT 1.900 273.515 22.180 273.685 ;
      RECT 1.900 273.685 2.070 277.915 ;
      RECT 22.010 273.685 22.180 278.085 ;
      RECT 17.170 274.315 20.900 274.485 ;
      RECT 16.810 274.715 16.980 276.285 ;
      RECT 12.530 275.275 12.700 276.485 ;
      RECT 21.090 275.275 21.260 276.885 ;
      RECT 12.890 277.115 16.620 277.285 ;
      RECT 1.900 277.915 22.010 278.085 ;
      RECT 1.900 280.315 30.350 280.485 ;
      RECT 1.900 280.485 2.070 285.515 ;
      RECT 30.180 280.485 30.350 285.685 ;
      RECT 21.130 281.115 28.940 281.285 ;
      RECT 20.810 281.515 20.980 284.095 ;
      RECT 12.530 282.065 12.700 284.095 ;
      RECT 29.090 282.065 29.260 284.485 ;
      RECT 12.850 284.715 20.660 284.885 ;
      RECT 1.900 285.515 30.180 285.685 ;
      RECT 1.900 287.915 21.320 288.085 ;
      RECT 1.900 288.085 2.070 294.715 ;
      RECT 21.150 288.085 21.320 294.885 ;
      RECT 15.090 288.715 15.260 292.925 ;
      RECT 17.650 288.715 17.820 292.925 ;
      RECT 12.530 289.195 12.700 293.285 ;
      RECT 13.810 289.195 13.980 293.285 ;
      RECT 16.370 289.195 16.540 293.685 ;
      RECT 18.930 289.195 19.100 293.285 ;
      RECT 20.210 289.195 20.380 293.285 ;
      RECT 12.890 293.915 20.020 294.085 ;
      RECT 1.900 294.715 21.150 294.885 ;
      RECT 1.900 297.115 26.480 297.285 ;
      RECT 1.900 297.285 2.070 302.315 ;
      RECT 26.310 297.285 26.480 302.485 ;
      RECT 12.900 297.915 25.130 298.085 ;
      RECT 12.530 298.315 12.700 300.895 ;
      RECT 13.810 298.315 13.980 300.895 ;
      RECT 16.370 298.315 16.540 300.895 ;
      RECT 18.930 298.315 19.100 300.895 ;
      RECT 21.490 298.315 21.660 300.895 ;
      RECT 24.050 298.315 24.220 300.895 ;
      RECT 25.330 298.315 25.500 300.895 ;
      RECT 15.090 298.865 15.260 300.895 ;
      RECT 17.650 298.865 17.820 301.285 ;
      RECT 20.210 298.865 20.380 301.285 ;
      RECT 22.770 298.865 22.940 300.895 ;
      RECT 14.090 301.515 23.940 301.685 ;
      RECT 1.900 302.315 26.310 302.485 ;
      RECT 1.900 304.715 36.370 304.885 ;
      RECT 1.900 304.885 2.070 311.915 ;
      RECT 36.200 304.885 36.370 312.085 ;
      RECT 12.800 305.515 35.230 305.685 ;
      RECT 12.530 305.915 12.700 310.345 ;
      RECT 14.810 305.915 14.980 310.345 ;
      RECT 19.370 305.915 19.540 310.345 ;
      RECT 23.930 305.915 24.100 310.345 ;
      RECT 28.490 305.915 28.660 310.345 ;
      RECT 33.050 305.915 33.220 310.345 ;
      RECT 35.330 305.915 35.500 310.345 ;
      RECT 17.090 306.615 17.260 310.485 ;
      RECT 21.650 306.615 21.820 310.885 ;
      RECT 26.210 306.615 26.380 310.885 ;
      RECT 30.770 306.615 30.940 310.485 ;
      RECT 15.180 311.115 32.850 311.285 ;
      RECT 1.900 311.915 36.200 312.085 ;
      RECT 1.900 314.315 22.610 314.485 ;
      RECT 1.900 314.485 2.070 318.715 ;
      RECT 22.440 314.485 22.610 318.885 ;
      RECT 12.760 315.115 21.590 315.285 ;
      RECT 12.530 315.515 12.700 317.210 ;
      RECT 14.810 315.515 14.980 317.210 ;
      RECT 19.370 315.515 19.540 317.210 ;
      RECT 21.650 315.515 21.820 317.210 ;
      RECT 17.090 316.200 17.260 317.685 ;
      RECT 15.140 317.915 19.210 318.085 ;
      RECT 1.900 318.715 22.440 318.885 ;
      RECT 1.900 321.115 18.740 321.285 ;
      RECT 1.900 321.285 2.070 328.315 ;
      RECT 18.570 321.285 18.740 328.485 ;
      RECT 12.800 321.915 17.550 322.085 ;
      RECT 12.530 322.315 12.700 326.745 ;
      RECT 13.810 322.315 13.980 326.745 ;
      RECT 16.370 322.315 16.540 326.745 ;
      RECT 17.650 322.315 17.820 326.745 ;
      RECT 15.090 323.015 15.260 326.885 ;
      RECT 14.160 327.515 16.190 327.685 ;
      RECT 1.900 328.315 18.570 328.485 ;
      RECT 0.610 330.715 60.880 330.885 ;
      RECT 0.610 330.885 0.780 357.515 ;
      RECT 60.710 330.885 60.880 357.685 ;
      RECT 1.900 332.315 59.590 332.485 ;
      RECT 1.900 332.485 2.070 345.515 ;
      RECT 59.420 332.485 59.590 345.685 ;
      RECT 12.880 333.115 58.430 333.285 ;
      RECT 12.530 333.515 12.700 344.005 ;
      RECT 14.810 333.515 14.980 344.005 ;
      RECT 19.370 333.515 19.540 344.005 ;
      RECT 20.090 333.515 20.260 344.005 ;
      RECT 24.650 333.515 24.820 344.005 ;
      RECT 25.370 333.515 25.540 344.005 ;
      RECT 29.930 333.515 30.100 344.005 ;
      RECT 30.650 333.515 30.820 344.005 ;
      RECT 35.210 333.515 35.380 344.005 ;
      RECT 35.930 333.515 36.100 344.005 ;
      RECT 40.490 333.515 40.660 344.005 ;
      RECT 41.210 333.515 41.380 344.005 ;
      RECT 45.770 333.515 45.940 344.005 ;
      RECT 46.490 333.515 46.660 344.005 ;
      RECT 51.050 333.515 51.220 344.005 ;
      RECT 51.770 333.515 51.940 344.005 ;
      RECT 56.330 333.515 56.500 344.005 ;
      RECT 58.610 333.515 58.780 344.005 ;
      RECT 17.090 334.155 17.260 344.085 ;
      RECT 22.370 334.155 22.540 344.485 ;
      RECT 27.650 334.155 27.820 344.085 ;
      RECT 32.930 334.155 33.100 344.485 ;
      RECT 38.210 334.155 38.380 344.485 ;
      RECT 43.490 334.155 43.660 344.085 ;
      RECT 48.770 334.155 48.940 344.485 ;
      RECT 54.050 334.155 54.220 344.085 ;
      RECT 15.090 344.715 56.220 344.885 ;
      RECT 1.900 345.515 59.420 345.685 ;
      RECT 1.900 347.915 21.320 348.085 ;
      RECT 1.900 348.085 2.070 355.915 ;
      RECT 21.150 348.085 21.320 356.085 ;
      RECT 12.780 348.715 20.250 348.885 ;
      RECT 12.530 349.115 12.700 354.555 ;
      RECT 13.310 349.115 13.480 354.555 ;
      RECT 14.870 349.115 15.040 354.555 ;
      RECT 16.430 349.115 16.600 354.555 ;
      RECT 17.990 349.115 18.160 354.555 ;
      RECT 19.550 349.115 19.720 354.555 ;
      RECT 20.330 349.115 20.500 354.555 ;
      RECT 14.090 349.805 14.260 354.885 ;
      RECT 15.650 349.805 15.820 354.885 ;
      RECT 17.210 349.805 17.380 354.885 ;
      RECT 18.770 349.805 18.940 354.885 ;
      RECT 13.630 355.115 19.400 355.285 ;
      RECT 1.900 355.915 21.150 356.085 ;
      RECT 0.610 357.515 60.710 357.685 ;
    LAYER met1 ;
      RECT 1.855 0.270 41.145 0.530 ;
      RECT 1.855 0.530 2.115 6.670 ;
      RECT 40.885 0.530 41.145 6.930 ;
      RECT 11.180 1.070 39.760 1.330 ;
      RECT 11.180 1.470 40.120 1.730 ;
      RECT 10.760 4.670 35.560 4.930 ;
      RECT 10.340 5.070 31.000 5.330 ;
      RECT 9.920 5.470 26.590 5.730 ;
      RECT 10.760 5.870 37.420 6.130 ;
      RECT 1.855 6.670 40.885 6.930 ;
      RECT 1.855 9.070 27.385 9.330 ;
      RECT 1.855 9.330 2.115 13.870 ;
      RECT 27.125 9.330 27.385 14.130 ;
      RECT 11.180 9.870 26.080 10.130 ;
      RECT 11.180 10.270 26.440 10.530 ;
      RECT 9.500 12.270 17.350 12.530 ;
      RECT 9.080 12.670 21.970 12.930 ;
      RECT 10.760 13.070 23.920 13.330 ;
      RECT 1.855 13.870 27.125 14.130 ;
      RECT 1.855 16.270 18.355 16.530 ;
      RECT 1.855 16.530 2.115 24.270 ;
      RECT 18.095 16.530 18.355 24.530 ;
      RECT 9.920 17.070 16.900 17.330 ;
      RECT 9.920 17.470 17.440 17.730 ;
      RECT 9.920 23.070 15.880 23.330 ;
      RECT 8.660 23.470 16.360 23.730 ;
      RECT 1.855 24.270 18.095 24.530 ;
      RECT 1.855 26.670 18.355 26.930 ;
      RECT 1.855 26.930 2.115 34.670 ;
      RECT 18.095 26.930 18.355 34.930 ;
      RECT 9.080 27.470 16.900 27.730 ;
      RECT 9.080 27.870 17.440 28.130 ;
      RECT 8.240 33.470 15.880 33.730 ;
      RECT 8.660 33.870 16.360 34.130 ;
      RECT 1.855 34.670 18.095 34.930 ;
      RECT 1.855 37.070 22.655 37.330 ;
      RECT 1.855 37.330 2.115 40.670 ;
      RECT 22.395 37.330 22.655 40.930 ;
      RECT 11.180 37.870 21.640 38.130 ;
      RECT 11.180 38.270 21.880 38.530 ;
      RECT 8.660 39.470 17.350 39.730 ;
      RECT 8.660 39.870 19.120 40.130 ;
      RECT 1.855 40.670 22.395 40.930 ;
      RECT 1.855 43.070 63.505 43.330 ;
      RECT 1.855 43.330 2.115 47.070 ;
      RECT 63.245 43.330 63.505 47.330 ;
      RECT 11.180 43.870 62.080 44.130 ;
      RECT 11.180 44.270 62.440 44.530 ;
      RECT 7.820 45.470 29.530 45.730 ;
      RECT 7.400 45.870 45.910 46.130 ;
      RECT 10.760 46.270 53.800 46.530 ;
      RECT 1.855 47.070 63.245 47.330 ;
      RECT 1.855 49.470 18.785 49.730 ;
      RECT 1.855 49.730 2.115 53.070 ;
      RECT 18.525 49.730 18.785 53.330 ;
      RECT 11.180 50.270 17.480 50.530 ;
      RECT 11.180 50.670 17.880 50.930 ;
      RECT 6.980 51.870 15.335 52.130 ;
      RECT 7.400 52.270 16.220 52.530 ;
      RECT 1.855 53.070 18.525 53.330 ;
      RECT 1.855 55.470 22.655 55.730 ;
      RECT 1.855 55.730 2.115 59.070 ;
      RECT 22.395 55.730 22.655 59.330 ;
      RECT 11.180 56.270 21.640 56.530 ;
      RECT 11.180 56.670 21.880 56.930 ;
      RECT 6.560 57.870 17.350 58.130 ;
      RECT 10.760 58.270 19.120 58.530 ;
      RECT 1.855 59.070 22.395 59.330 ;
      RECT 1.855 61.470 22.225 61.730 ;
      RECT 1.855 61.730 2.115 65.470 ;
      RECT 21.965 61.730 22.225 65.730 ;
      RECT 6.140 62.270 20.800 62.530 ;
      RECT 6.560 62.670 17.055 62.930 ;
      RECT 6.560 63.870 12.775 64.130 ;
      RECT 6.980 64.270 21.550 64.530 ;
      RECT 9.920 64.670 16.520 64.930 ;
      RECT 1.855 65.470 21.965 65.730 ;
      RECT 1.855 67.870 21.365 68.130 ;
      RECT 1.855 68.130 2.115 72.670 ;
      RECT 21.105 68.130 21.365 72.930 ;
      RECT 8.240 68.670 17.880 68.930 ;
      RECT 6.560 71.070 20.440 71.330 ;
      RECT 6.980 71.470 16.615 71.730 ;
      RECT 6.560 71.870 20.020 72.130 ;
      RECT 1.855 72.670 21.105 72.930 ;
      RECT 1.855 75.070 39.425 75.330 ;
      RECT 1.855 75.330 2.115 89.470 ;
      RECT 39.165 75.330 39.425 89.730 ;
      RECT 8.240 75.870 37.980 76.130 ;
      RECT 8.240 76.270 38.360 76.530 ;
      RECT 6.560 86.670 15.335 86.930 ;
      RECT 6.140 87.070 30.680 87.330 ;
      RECT 9.920 87.470 28.120 87.730 ;
      RECT 8.660 87.870 33.310 88.130 ;
      RECT 7.820 88.270 35.830 88.530 ;
      RECT 6.980 88.670 36.540 88.930 ;
      RECT 1.855 89.470 39.165 89.730 ;
      RECT 1.855 91.870 18.785 92.130 ;
      RECT 1.855 92.130 2.115 97.070 ;
      RECT 18.525 92.130 18.785 97.330 ;
      RECT 8.240 92.670 17.480 92.930 ;
      RECT 8.240 93.070 17.880 93.330 ;
      RECT 9.500 95.470 15.335 95.730 ;
      RECT 9.500 96.270 16.220 96.530 ;
      RECT 1.855 97.070 18.525 97.330 ;
      RECT 1.855 99.470 18.355 99.730 ;
      RECT 1.855 99.730 2.115 107.470 ;
      RECT 18.095 99.730 18.355 107.730 ;
      RECT 6.560 100.270 16.900 100.530 ;
      RECT 6.560 100.670 17.440 100.930 ;
      RECT 11.180 106.270 15.880 106.530 ;
      RECT 9.500 106.670 16.360 106.930 ;
      RECT 1.855 107.470 18.095 107.730 ;
      RECT 1.855 109.870 30.825 110.130 ;
      RECT 1.855 110.130 2.115 113.870 ;
      RECT 30.565 110.130 30.825 114.130 ;
      RECT 8.240 110.670 29.420 110.930 ;
      RECT 8.240 111.070 29.880 111.330 ;
      RECT 7.400 112.670 21.550 112.930 ;
      RECT 7.820 113.070 25.280 113.330 ;
      RECT 1.855 113.870 30.565 114.130 ;
      RECT 0.565 116.270 39.855 116.530 ;
      RECT 0.565 116.530 0.825 142.270 ;
      RECT 39.595 116.530 39.855 142.530 ;
      RECT 1.855 117.470 18.355 117.730 ;
      RECT 1.855 117.730 2.115 125.470 ;
      RECT 18.095 117.730 18.355 125.730 ;
      RECT 9.500 118.270 16.900 118.530 ;
      RECT 9.500 118.670 17.440 118.930 ;
      RECT 8.660 124.270 15.880 124.530 ;
      RECT 7.820 124.670 16.360 124.930 ;
      RECT 1.855 125.470 18.095 125.730 ;
      RECT 1.855 127.870 38.565 128.130 ;
      RECT 1.855 128.130 2.115 141.070 ;
      RECT 38.305 128.130 38.565 141.330 ;
      RECT 11.180 128.670 37.300 128.930 ;
      RECT 11.180 129.070 37.720 129.330 ;
      RECT 7.400 139.470 33.160 139.730 ;
      RECT 9.500 139.870 27.880 140.130 ;
      RECT 5.720 140.270 35.140 140.530 ;
      RECT 1.855 141.070 38.305 141.330 ;
      RECT 0.565 142.270 39.595 142.530 ;
      RECT 1.855 144.670 18.785 144.930 ;
      RECT 1.855 144.930 2.115 149.870 ;
      RECT 18.525 144.930 18.785 150.130 ;
      RECT 11.180 145.470 17.480 145.730 ;
      RECT 11.180 145.870 17.880 146.130 ;
      RECT 7.820 148.270 15.335 148.530 ;
      RECT 5.300 149.070 16.220 149.330 ;
      RECT 1.855 149.870 18.525 150.130 ;
      RECT 1.855 152.270 18.785 152.530 ;
      RECT 1.855 152.530 2.115 165.470 ;
      RECT 18.525 152.530 18.785 165.730 ;
      RECT 8.240 153.070 17.480 153.330 ;
      RECT 8.240 153.470 17.880 153.730 ;
      RECT 7.820 163.870 15.335 164.130 ;
      RECT 6.980 164.670 16.220 164.930 ;
      RECT 1.855 165.470 18.525 165.730 ;
      RECT 1.855 167.870 36.415 168.130 ;
      RECT 1.855 168.130 2.115 173.070 ;
      RECT 36.155 168.130 36.415 173.330 ;
      RECT 11.180 168.670 35.140 168.930 ;
      RECT 11.180 169.070 35.560 169.330 ;
      RECT 4.880 171.470 31.000 171.730 ;
      RECT 5.300 171.870 26.440 172.130 ;
      RECT 4.880 172.270 32.800 172.530 ;
      RECT 1.855 173.070 36.155 173.330 ;
      RECT 1.855 175.470 26.525 175.730 ;
      RECT 1.855 175.730 2.115 179.870 ;
      RECT 26.265 175.730 26.525 180.130 ;
      RECT 11.180 176.270 25.100 176.530 ;
      RECT 11.180 176.670 25.560 176.930 ;
      RECT 4.460 178.270 23.000 178.530 ;
      RECT 5.720 178.670 20.440 178.930 ;
      RECT 4.460 179.070 23.840 179.330 ;
      RECT 1.855 179.870 26.265 180.130 ;
      RECT 1.855 182.270 21.365 182.530 ;
      RECT 1.855 182.530 2.115 185.870 ;
      RECT 21.105 182.530 21.365 186.130 ;
      RECT 11.180 183.070 17.880 183.330 ;
      RECT 4.040 184.270 20.440 184.530 ;
      RECT 3.620 184.670 16.615 184.930 ;
      RECT 4.040 185.070 20.020 185.330 ;
      RECT 1.855 185.870 21.105 186.130 ;
      RECT 1.855 188.270 23.945 188.530 ;
      RECT 1.855 188.530 2.115 201.870 ;
      RECT 23.685 188.530 23.945 202.130 ;
      RECT 8.240 189.070 22.560 189.330 ;
      RECT 8.240 189.470 23.000 189.730 ;
      RECT 7.820 199.870 15.335 200.130 ;
      RECT 3.200 200.270 17.895 200.530 ;
      RECT 2.780 200.670 20.455 200.930 ;
      RECT 6.980 201.070 21.300 201.330 ;
      RECT 1.855 201.870 23.685 202.130 ;
      RECT 1.855 204.270 18.355 204.530 ;
      RECT 1.855 204.530 2.115 211.470 ;
      RECT 18.095 204.530 18.355 211.730 ;
      RECT 7.400 205.070 16.900 205.330 ;
      RECT 7.820 205.470 15.250 205.730 ;
      RECT 4.880 209.870 12.775 210.130 ;
      RECT 5.300 210.270 17.350 210.530 ;
      RECT 9.500 210.670 14.620 210.930 ;
      RECT 1.855 211.470 18.095 211.730 ;
      RECT 1.855 213.870 16.205 214.130 ;
      RECT 1.855 214.130 2.115 219.070 ;
      RECT 15.945 214.130 16.205 219.330 ;
      RECT 10.340 214.670 14.860 214.930 ;
      RECT 3.200 215.070 14.055 215.330 ;
      RECT 4.460 217.470 12.775 217.730 ;
      RECT 5.720 217.870 15.335 218.130 ;
      RECT 7.400 218.270 13.580 218.530 ;
      RECT 1.855 219.070 15.945 219.330 ;
      RECT 1.855 221.470 16.205 221.730 ;
      RECT 1.855 221.730 2.115 225.870 ;
      RECT 15.945 221.730 16.205 226.130 ;
      RECT 9.080 222.270 14.860 222.530 ;
      RECT 2.780 222.670 14.055 222.930 ;
      RECT 4.040 224.270 12.775 224.530 ;
      RECT 3.620 224.670 15.335 224.930 ;
      RECT 10.340 225.070 13.580 225.330 ;
      RECT 1.855 225.870 15.945 226.130 ;
      RECT 1.855 228.270 53.185 228.530 ;
      RECT 1.855 228.530 2.115 237.070 ;
      RECT 52.925 228.530 53.185 237.330 ;
      RECT 5.300 229.070 51.910 229.330 ;
      RECT 4.460 229.470 49.570 229.730 ;
      RECT 5.300 229.870 52.180 230.130 ;
      RECT 10.340 235.470 50.920 235.730 ;
      RECT 7.400 235.870 48.940 236.130 ;
      RECT 3.620 236.270 51.190 236.530 ;
      RECT 1.855 237.070 52.925 237.330 ;
      RECT 1.215 243.070 59.845 243.330 ;
      RECT 1.215 243.330 1.475 253.470 ;
      RECT 59.585 243.330 59.845 253.730 ;
      RECT 1.855 243.870 59.205 244.130 ;
      RECT 1.855 244.130 2.115 252.670 ;
      RECT 58.945 244.130 59.205 252.930 ;
      RECT 5.300 244.670 58.120 244.930 ;
      RECT 4.460 245.070 55.420 245.330 ;
      RECT 5.300 245.470 58.480 245.730 ;
      RECT 6.140 251.070 56.920 251.330 ;
      RECT 10.340 251.470 54.640 251.730 ;
      RECT 9.500 251.870 57.400 252.130 ;
      RECT 1.855 252.670 58.945 252.930 ;
      RECT 1.215 253.470 59.585 253.730 ;
      RECT 1.855 259.470 22.225 259.730 ;
      RECT 1.855 259.730 2.115 263.470 ;
      RECT 21.965 259.730 22.225 263.730 ;
      RECT 6.560 260.270 20.800 260.530 ;
      RECT 7.820 260.670 17.055 260.930 ;
      RECT 6.980 261.870 12.775 262.130 ;
      RECT 9.500 262.270 21.550 262.530 ;
      RECT 6.140 262.670 16.520 262.930 ;
      RECT 1.855 263.470 21.965 263.730 ;
      RECT 1.855 265.870 32.115 266.130 ;
      RECT 1.855 266.130 2.115 271.070 ;
      RECT 31.855 266.130 32.115 271.330 ;
      RECT 11.180 266.670 30.520 266.930 ;
      RECT 11.180 267.070 31.000 267.330 ;
      RECT 7.820 269.070 17.350 269.330 ;
      RECT 5.300 269.470 21.970 269.730 ;
      RECT 7.820 269.870 26.590 270.130 ;
      RECT 10.760 270.270 28.360 270.530 ;
      RECT 1.855 271.070 31.855 271.330 ;
      RECT 1.855 273.470 22.225 273.730 ;
      RECT 1.855 273.730 2.115 277.870 ;
      RECT 21.965 273.730 22.225 278.130 ;
      RECT 6.140 274.270 20.800 274.530 ;
      RECT 5.300 274.670 17.055 274.930 ;
      RECT 6.140 276.270 12.775 276.530 ;
      RECT 5.300 276.670 21.550 276.930 ;
      RECT 10.340 277.070 16.520 277.330 ;
      RECT 1.855 277.870 21.965 278.130 ;
      RECT 1.855 280.270 30.395 280.530 ;
      RECT 1.855 280.530 2.115 285.470 ;
      RECT 30.135 280.530 30.395 285.730 ;
      RECT 10.340 281.070 28.960 281.330 ;
      RECT 7.820 281.470 21.130 281.730 ;
      RECT 7.820 283.870 12.775 284.130 ;
      RECT 4.460 284.270 29.530 284.530 ;
      RECT 3.620 284.670 20.680 284.930 ;
      RECT 1.855 285.470 30.135 285.730 ;
      RECT 1.855 287.870 21.365 288.130 ;
      RECT 1.855 288.130 2.115 294.670 ;
      RECT 21.105 288.130 21.365 294.930 ;
      RECT 8.240 288.670 17.880 288.930 ;
      RECT 6.980 293.070 20.440 293.330 ;
      RECT 9.500 293.470 16.615 293.730 ;
      RECT 6.980 293.870 20.020 294.130 ;
      RECT 1.855 294.670 21.105 294.930 ;
      RECT 1.855 297.070 26.525 297.330 ;
      RECT 1.855 297.330 2.115 302.270 ;
      RECT 26.265 297.330 26.525 302.530 ;
      RECT 8.240 297.870 25.100 298.130 ;
      RECT 8.240 298.270 25.560 298.530 ;
      RECT 6.140 300.670 23.000 300.930 ;
      RECT 5.300 301.070 20.440 301.330 ;
      RECT 6.140 301.470 23.840 301.730 ;
      RECT 1.855 302.270 26.265 302.530 ;
      RECT 1.855 304.670 36.415 304.930 ;
      RECT 1.855 304.930 2.115 311.870 ;
      RECT 36.155 304.930 36.415 312.130 ;
      RECT 8.240 305.470 35.140 305.730 ;
      RECT 8.240 305.870 35.560 306.130 ;
      RECT 7.820 310.270 31.000 310.530 ;
      RECT 4.460 310.670 26.440 310.930 ;
      RECT 7.820 311.070 32.800 311.330 ;
      RECT 1.855 311.870 36.155 312.130 ;
      RECT 1.855 314.270 22.655 314.530 ;
      RECT 1.855 314.530 2.115 318.670 ;
      RECT 22.395 314.530 22.655 318.930 ;
      RECT 11.180 315.070 21.640 315.330 ;
      RECT 11.180 315.470 21.880 315.730 ;
      RECT 9.500 317.470 17.350 317.730 ;
      RECT 10.760 317.870 19.120 318.130 ;
      RECT 1.855 318.670 22.395 318.930 ;
      RECT 1.855 321.070 18.785 321.330 ;
      RECT 1.855 321.330 2.115 328.270 ;
      RECT 18.525 321.330 18.785 328.530 ;
      RECT 8.240 321.870 17.480 322.130 ;
      RECT 8.240 322.270 17.880 322.530 ;
      RECT 9.500 326.670 15.335 326.930 ;
      RECT 4.460 327.470 16.220 327.730 ;
      RECT 1.855 328.270 18.525 328.530 ;
      RECT 0.565 330.670 60.925 330.930 ;
      RECT 0.565 330.930 0.825 357.470 ;
      RECT 60.665 330.930 60.925 357.730 ;
      RECT 1.855 332.270 59.635 332.530 ;
      RECT 1.855 332.530 2.115 345.470 ;
      RECT 59.375 332.530 59.635 345.730 ;
      RECT 8.240 333.070 58.480 333.330 ;
      RECT 8.240 333.470 58.840 333.730 ;
      RECT 10.340 343.870 54.280 344.130 ;
      RECT 3.620 344.270 49.000 344.530 ;
      RECT 5.300 344.670 56.140 344.930 ;
      RECT 1.855 345.470 59.375 345.730 ;
      RECT 1.855 347.870 21.365 348.130 ;
      RECT 1.855 348.130 2.115 355.870 ;
      RECT 21.105 348.130 21.365 356.130 ;
      RECT 3.620 348.670 20.260 348.930 ;
      RECT 3.620 349.070 20.560 349.330 ;
      RECT 8.660 354.670 19.000 354.930 ;
      RECT 9.500 355.070 19.360 355.330 ;
      RECT 1.855 355.870 21.105 356.130 ;
      RECT 0.565 357.470 60.665 357.730 ;
    LAYER met2 ;
      RECT 11.200 0.240 11.480 318.960 ;
      RECT 10.780 4.640 11.060 318.160 ;
      RECT 10.360 5.040 10.640 235.760 ;
      RECT 9.940 5.440 10.220 17.760 ;
      RECT 9.520 12.240 9.800 106.960 ;
      RECT 9.100 12.640 9.380 222.560 ;
      RECT 9.940 23.040 10.220 87.760 ;
      RECT 8.680 23.440 8.960 88.160 ;
      RECT 8.260 33.440 8.540 357.760 ;
      RECT 7.840 45.440 8.120 113.360 ;
      RECT 7.420 45.840 7.700 112.960 ;
      RECT 7.000 51.840 7.280 201.360 ;
      RECT 6.580 57.840 6.860 62.960 ;
      RECT 6.160 62.240 6.440 274.560 ;
      RECT 6.580 63.840 6.860 72.160 ;
      RECT 6.580 86.640 6.860 260.560 ;
      RECT 9.520 118.240 9.800 210.960 ;
      RECT 8.680 124.240 8.960 354.960 ;
      RECT 7.840 124.640 8.120 176.140 ;
      RECT 7.420 139.440 7.700 236.160 ;
      RECT 5.740 140.240 6.020 218.160 ;
      RECT 5.320 149.040 5.600 210.560 ;
      RECT 4.900 171.440 5.180 210.160 ;
      RECT 4.480 178.240 4.760 217.760 ;
      RECT 4.060 184.240 4.340 224.560 ;
      RECT 3.640 184.640 3.920 236.560 ;
      RECT 7.840 199.840 8.120 205.760 ;
      RECT 3.220 200.240 3.500 215.360 ;
      RECT 2.800 200.640 3.080 222.960 ;
      RECT 9.520 216.260 9.800 293.760 ;
      RECT 5.320 228.240 5.600 252.960 ;
      RECT 4.480 229.440 4.760 245.360 ;
      RECT 10.360 251.440 10.640 344.160 ;
      RECT 7.840 260.640 8.120 269.360 ;
      RECT 7.000 261.840 7.280 294.160 ;
      RECT 5.320 269.440 5.600 274.960 ;
      RECT 7.840 269.840 8.120 281.760 ;
      RECT 6.160 276.240 6.440 301.760 ;
      RECT 5.320 276.640 5.600 344.960 ;
      RECT 7.840 283.840 8.120 311.360 ;
      RECT 4.480 284.240 4.760 327.760 ;
      RECT 3.640 284.640 3.920 349.360 ;
      RECT 9.520 315.445 9.800 355.360 ;
    LAYER met3 ;
      RECT 42.620 85.860 54.430 96.140 ;
      RECT 6.975 86.145 42.620 86.475 ;
      RECT 9.915 86.775 42.220 87.105 ;
      RECT 39.555 148.660 66.365 173.940 ;
      RECT 8.235 149.145 39.555 149.475 ;
      RECT 6.975 149.775 39.155 150.105 ;
      RECT 0.840 159.855 11.505 160.185 ;
      RECT 0.840 161.745 11.085 162.075 ;
      RECT 39.555 175.460 51.365 185.740 ;
      RECT 7.815 175.605 39.555 175.935 ;
      RECT 5.295 176.235 39.155 176.565 ;
      RECT 27.140 187.060 38.950 197.340 ;
      RECT 10.335 187.575 27.140 187.905 ;
      RECT 3.615 188.205 26.740 188.535 ;
      RECT 0.840 195.765 8.565 196.095 ;
      RECT 27.140 198.660 35.950 205.940 ;
      RECT 7.395 198.915 27.140 199.245 ;
      RECT 5.715 199.545 26.740 199.875 ;
      RECT 19.400 215.460 31.210 225.740 ;
      RECT 6.135 215.925 19.400 216.255 ;
      RECT 9.495 216.555 19.000 216.885 ;
      RECT 0.840 237.345 4.785 237.675 ;
      RECT 0.840 239.865 8.985 240.195 ;
      RECT 0.840 240.495 5.625 240.825 ;
      RECT 39.610 298.260 53.420 310.540 ;
      RECT 10.335 298.455 39.610 298.785 ;
      RECT 5.295 299.085 39.210 299.415 ;
      RECT 25.795 315.060 39.605 327.340 ;
      RECT 9.495 315.465 25.795 315.795 ;
      RECT 4.455 316.095 25.395 316.425 ;
    LAYER met4 ;
      RECT 44.525 86.235 54.055 95.765 ;
      RECT 41.865 86.775 44.525 87.105 ;
      RECT 41.360 148.935 66.090 173.665 ;
      RECT 38.800 149.775 41.360 150.105 ;
      RECT 41.460 175.835 50.990 185.365 ;
      RECT 38.800 176.235 41.460 176.565 ;
      RECT 29.045 187.435 38.575 196.965 ;
      RECT 26.385 188.205 29.045 188.535 ;
      RECT 28.945 198.935 35.675 205.665 ;
      RECT 26.385 199.545 28.945 199.875 ;
      RECT 21.305 215.835 30.835 225.365 ;
      RECT 18.645 216.555 21.305 216.885 ;
      RECT 41.515 298.635 53.045 310.165 ;
      RECT 38.855 299.085 41.515 299.415 ;
      RECT 27.700 315.435 39.230 326.965 ;
      RECT 25.040 316.095 27.700 316.425 ;
  END
END cccii_p

END LIBRARY
