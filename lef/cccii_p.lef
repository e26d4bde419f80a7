# cccii_p, written by crocus.export.lef from the GDS of the cell
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cccii_p
  CLASS BLOCK ;
  FOREIGN cccii_p ;
  ORIGIN 0.000 0.000 ;
  SIZE 66.220 BY 358.000 ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 0.260 195.765 0.920 196.095 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 0.260 159.855 0.920 160.185 ;
    END
  END vss
  PIN y
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 0.260 240.495 0.920 240.825 ;
    END
  END y
  PIN x
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 0.260 237.345 0.920 237.675 ;
    END
  END x
  PIN z
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 0.260 239.865 0.920 240.195 ;
    END
  END z
  PIN ib
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 0.260 161.745 0.920 162.075 ;
    END
  END ib
  OBS
    LAYER li1 ;
      RECT 1.900 0.315 40.670 0.485 ;
      RECT 1.900 0.485 2.070 6.715 ;
      RECT 40.500 0.485 40.670 6.885 ;
      RECT 12.440 1.115 39.290 1.285 ;
      RECT 12.100 1.515 12.270 4.515 ;
      RECT 14.380 1.515 14.550 4.515 ;
      RECT 18.940 1.515 19.110 4.515 ;
      RECT 23.500 1.515 23.670 4.515 ;
      RECT 28.060 1.515 28.230 4.515 ;
      RECT 32.620 1.515 32.790 4.515 ;
      RECT 37.180 1.515 37.350 4.515 ;
      RECT 39.460 1.515 39.630 4.515 ;
      RECT 16.660 2.145 16.830 4.885 ;
      RECT 21.220 2.145 21.390 5.285 ;
      RECT 25.780 2.145 25.950 5.685 ;
      RECT 30.340 2.145 30.510 5.285 ;
      RECT 34.900 2.145 35.070 4.885 ;
      RECT 14.650 5.915 37.080 6.085 ;
      RECT 1.900 6.715 40.500 6.885 ;
      RECT 1.900 9.115 26.910 9.285 ;
      RECT 1.900 9.285 2.070 13.915 ;
      RECT 26.740 9.285 26.910 14.085 ;
      RECT 12.400 9.915 25.650 10.085 ;
      RECT 12.100 10.315 12.270 12.010 ;
      RECT 14.380 10.315 14.550 12.010 ;
      RECT 18.940 10.315 19.110 12.010 ;
      RECT 23.500 10.315 23.670 12.010 ;
      RECT 25.780 10.315 25.950 12.010 ;
      RECT 16.660 11.000 16.830 12.485 ;
      RECT 21.220 11.000 21.390 12.885 ;
      RECT 14.610 13.115 23.440 13.285 ;
      RECT 1.900 13.915 26.740 14.085 ;
      RECT 1.900 16.315 17.880 16.485 ;
      RECT 1.900 16.485 2.070 24.315 ;
      RECT 17.710 16.485 17.880 24.485 ;
      RECT 12.490 17.115 16.560 17.285 ;
      RECT 12.100 17.515 12.270 22.955 ;
      RECT 12.880 17.515 13.050 22.955 ;
      RECT 14.440 17.515 14.610 22.955 ;
      RECT 16.000 17.515 16.170 22.955 ;
      RECT 16.780 17.515 16.950 22.955 ;
      RECT 13.660 18.205 13.830 23.285 ;
      RECT 15.220 18.205 15.390 23.285 ;
      RECT 13.170 23.515 15.880 23.685 ;
      RECT 1.900 24.315 17.710 24.485 ;
      RECT 1.900 26.715 17.880 26.885 ;
      RECT 1.900 26.885 2.070 34.715 ;
      RECT 17.710 26.885 17.880 34.885 ;
      RECT 12.490 27.515 16.560 27.685 ;
      RECT 12.100 27.915 12.270 33.355 ;
      RECT 12.880 27.915 13.050 33.355 ;
      RECT 14.440 27.915 14.610 33.355 ;
      RECT 16.000 27.915 16.170 33.355 ;
      RECT 16.780 27.915 16.950 33.355 ;
      RECT 13.660 28.605 13.830 33.685 ;
      RECT 15.220 28.605 15.390 33.685 ;
      RECT 13.170 33.915 15.880 34.085 ;
      RECT 1.900 34.715 17.710 34.885 ;
      RECT 1.900 37.115 22.180 37.285 ;
      RECT 1.900 37.285 2.070 40.715 ;
      RECT 22.010 37.285 22.180 40.885 ;
      RECT 12.330 37.915 21.160 38.085 ;
      RECT 12.100 38.315 12.270 39.295 ;
      RECT 14.380 38.315 14.550 39.295 ;
      RECT 18.940 38.315 19.110 39.295 ;
      RECT 21.220 38.315 21.390 39.295 ;
      RECT 16.660 38.965 16.830 39.685 ;
      RECT 14.710 39.915 18.780 40.085 ;
      RECT 1.900 40.715 22.010 40.885 ;
      RECT 1.900 43.115 63.030 43.285 ;
      RECT 1.900 43.285 2.070 47.115 ;
      RECT 62.860 43.285 63.030 47.285 ;
      RECT 12.380 43.915 61.670 44.085 ;
      RECT 12.100 44.315 12.270 45.295 ;
      RECT 20.380 44.315 20.550 45.295 ;
      RECT 36.940 44.315 37.110 45.295 ;
      RECT 53.500 44.315 53.670 45.295 ;
      RECT 61.780 44.315 61.950 45.295 ;
      RECT 28.660 44.965 28.830 45.685 ;
      RECT 45.220 44.965 45.390 46.085 ;
      RECT 20.710 46.315 53.340 46.485 ;
      RECT 1.900 47.115 62.860 47.285 ;
      RECT 1.900 49.515 18.310 49.685 ;
      RECT 1.900 49.685 2.070 53.115 ;
      RECT 18.140 49.685 18.310 53.285 ;
      RECT 12.370 50.315 17.120 50.485 ;
      RECT 12.100 50.715 12.270 51.695 ;
      RECT 13.380 50.715 13.550 51.695 ;
      RECT 15.940 50.715 16.110 51.695 ;
      RECT 17.220 50.715 17.390 51.695 ;
      RECT 14.660 51.365 14.830 52.085 ;
      RECT 13.730 52.315 15.760 52.485 ;
      RECT 1.900 53.115 18.140 53.285 ;
      RECT 1.900 55.515 22.180 55.685 ;
      RECT 1.900 55.685 2.070 59.115 ;
      RECT 22.010 55.685 22.180 59.285 ;
      RECT 12.330 56.315 21.160 56.485 ;
      RECT 12.100 56.715 12.270 57.755 ;
      RECT 14.380 56.715 14.550 57.755 ;
      RECT 18.940 56.715 19.110 57.755 ;
      RECT 21.220 56.715 21.390 57.755 ;
      RECT 16.660 57.425 16.830 58.085 ;
      RECT 14.710 58.315 18.780 58.485 ;
      RECT 1.900 59.115 22.010 59.285 ;
      RECT 1.900 61.515 21.750 61.685 ;
      RECT 1.900 61.685 2.070 65.515 ;
      RECT 21.580 61.685 21.750 65.685 ;
      RECT 16.740 62.315 20.470 62.485 ;
      RECT 16.380 62.715 16.550 63.695 ;
      RECT 12.100 63.365 12.270 64.085 ;
      RECT 20.660 63.365 20.830 64.485 ;
      RECT 12.460 64.715 16.190 64.885 ;
      RECT 1.900 65.515 21.580 65.685 ;
      RECT 1.900 67.915 20.890 68.085 ;
      RECT 1.900 68.085 2.070 72.715 ;
      RECT 20.720 68.085 20.890 72.885 ;
      RECT 14.660 68.715 14.830 71.075 ;
      RECT 17.220 68.715 17.390 71.075 ;
      RECT 12.100 69.045 12.270 71.285 ;
      RECT 13.380 69.045 13.550 71.285 ;
      RECT 15.940 69.045 16.110 71.685 ;
      RECT 18.500 69.045 18.670 71.285 ;
      RECT 19.780 69.045 19.950 71.285 ;
      RECT 12.460 71.915 19.590 72.085 ;
      RECT 1.900 72.715 20.720 72.885 ;
      RECT 1.900 75.115 38.950 75.285 ;
      RECT 1.900 75.285 2.070 89.515 ;
      RECT 38.780 75.285 38.950 89.685 ;
      RECT 12.410 75.915 37.560 76.085 ;
      RECT 12.100 76.315 12.270 86.805 ;
      RECT 13.380 76.315 13.550 86.805 ;
      RECT 15.940 76.315 16.110 86.805 ;
      RECT 18.500 76.315 18.670 86.805 ;
      RECT 21.060 76.315 21.230 86.805 ;
      RECT 23.620 76.315 23.790 86.805 ;
      RECT 26.180 76.315 26.350 86.805 ;
      RECT 28.740 76.315 28.910 86.805 ;
      RECT 31.300 76.315 31.470 86.805 ;
      RECT 33.860 76.315 34.030 86.805 ;
      RECT 36.420 76.315 36.590 86.805 ;
      RECT 37.700 76.315 37.870 86.805 ;
      RECT 14.660 76.955 14.830 86.885 ;
      RECT 17.220 76.955 17.390 87.285 ;
      RECT 19.780 76.955 19.950 87.685 ;
      RECT 22.340 76.955 22.510 87.285 ;
      RECT 24.900 76.955 25.070 87.285 ;
      RECT 27.460 76.955 27.630 87.685 ;
      RECT 30.020 76.955 30.190 87.285 ;
      RECT 32.580 76.955 32.750 88.085 ;
      RECT 35.140 76.955 35.310 88.485 ;
      RECT 13.770 88.715 36.200 88.885 ;
      RECT 1.900 89.515 38.780 89.685 ;
      RECT 1.900 91.915 18.310 92.085 ;
      RECT 1.900 92.085 2.070 97.115 ;
      RECT 18.140 92.085 18.310 97.285 ;
      RECT 12.370 92.715 17.120 92.885 ;
      RECT 12.100 93.115 12.270 95.695 ;
      RECT 13.380 93.115 13.550 95.695 ;
      RECT 15.940 93.115 16.110 95.695 ;
      RECT 17.220 93.115 17.390 95.695 ;
      RECT 14.660 93.665 14.830 95.695 ;
      RECT 13.730 96.315 15.760 96.485 ;
      RECT 1.900 97.115 18.140 97.285 ;
      RECT 1.900 99.515 17.880 99.685 ;
      RECT 1.900 99.685 2.070 107.515 ;
      RECT 17.710 99.685 17.880 107.685 ;
      RECT 12.490 100.315 16.560 100.485 ;
      RECT 12.100 100.715 12.270 106.155 ;
      RECT 12.880 100.715 13.050 106.155 ;
      RECT 14.440 100.715 14.610 106.155 ;
      RECT 16.000 100.715 16.170 106.155 ;
      RECT 16.780 100.715 16.950 106.155 ;
      RECT 13.660 101.405 13.830 106.485 ;
      RECT 15.220 101.405 15.390 106.485 ;
      RECT 13.170 106.715 15.880 106.885 ;
      RECT 1.900 107.515 17.710 107.685 ;
      RECT 1.900 109.915 30.350 110.085 ;
      RECT 1.900 110.085 2.070 113.915 ;
      RECT 30.180 110.085 30.350 114.085 ;
      RECT 12.420 110.715 29.070 110.885 ;
      RECT 12.100 111.115 12.270 112.685 ;
      RECT 16.380 111.115 16.550 112.685 ;
      RECT 24.940 111.115 25.110 112.685 ;
      RECT 29.220 111.115 29.390 112.685 ;
      RECT 20.660 111.675 20.830 112.885 ;
      RECT 16.670 113.115 24.820 113.285 ;
      RECT 1.900 113.915 30.180 114.085 ;
      RECT 0.610 116.315 39.380 116.485 ;
      RECT 0.610 116.485 0.780 142.315 ;
      RECT 39.210 116.485 39.380 142.485 ;
      RECT 1.900 117.515 17.880 117.685 ;
      RECT 1.900 117.685 2.070 125.515 ;
      RECT 17.710 117.685 17.880 125.685 ;
      RECT 12.490 118.315 16.560 118.485 ;
      RECT 12.100 118.715 12.270 124.155 ;
      RECT 12.880 118.715 13.050 124.155 ;
      RECT 14.440 118.715 14.610 124.155 ;
      RECT 16.000 118.715 16.170 124.155 ;
      RECT 16.780 118.715 16.950 124.155 ;
      RECT 13.660 119.405 13.830 124.485 ;
      RECT 15.220 119.405 15.390 124.485 ;
      RECT 13.170 124.715 15.880 124.885 ;
      RECT 1.900 125.515 17.710 125.685 ;
      RECT 1.900 127.915 38.090 128.085 ;
      RECT 1.900 128.085 2.070 141.115 ;
      RECT 37.920 128.085 38.090 141.285 ;
      RECT 12.430 128.715 36.900 128.885 ;
      RECT 12.100 129.115 12.270 139.605 ;
      RECT 14.380 129.115 14.550 139.605 ;
      RECT 18.940 129.115 19.110 139.605 ;
      RECT 19.660 129.115 19.830 139.605 ;
      RECT 24.220 129.115 24.390 139.605 ;
      RECT 24.940 129.115 25.110 139.605 ;
      RECT 29.500 129.115 29.670 139.605 ;
      RECT 30.220 129.115 30.390 139.605 ;
      RECT 34.780 129.115 34.950 139.605 ;
      RECT 37.060 129.115 37.230 139.605 ;
      RECT 16.660 129.755 16.830 139.685 ;
      RECT 21.940 129.755 22.110 140.085 ;
      RECT 27.220 129.755 27.390 140.085 ;
      RECT 32.500 129.755 32.670 139.685 ;
      RECT 14.640 140.315 34.690 140.485 ;
      RECT 1.900 141.115 37.920 141.285 ;
      RECT 0.610 142.315 39.210 142.485 ;
      RECT 1.900 144.715 18.310 144.885 ;
      RECT 1.900 144.885 2.070 149.915 ;
      RECT 18.140 144.885 18.310 150.085 ;
      RECT 12.370 145.515 17.120 145.685 ;
      RECT 12.100 145.915 12.270 148.495 ;
      RECT 13.380 145.915 13.550 148.495 ;
      RECT 15.940 145.915 16.110 148.495 ;
      RECT 17.220 145.915 17.390 148.495 ;
      RECT 14.660 146.465 14.830 148.495 ;
      RECT 13.730 149.115 15.760 149.285 ;
      RECT 1.900 149.915 18.140 150.085 ;
      RECT 1.900 152.315 18.310 152.485 ;
      RECT 1.900 152.485 2.070 165.515 ;
      RECT 18.140 152.485 18.310 165.685 ;
      RECT 12.370 153.115 17.120 153.285 ;
      RECT 12.100 153.515 12.270 164.005 ;
      RECT 13.380 153.515 13.550 164.005 ;
      RECT 15.940 153.515 16.110 164.005 ;
      RECT 17.220 153.515 17.390 164.005 ;
      RECT 14.660 154.155 14.830 164.085 ;
      RECT 13.730 164.715 15.760 164.885 ;
      RECT 1.900 165.515 18.140 165.685 ;
      RECT 1.900 167.915 35.940 168.085 ;
      RECT 1.900 168.085 2.070 173.115 ;
      RECT 35.770 168.085 35.940 173.285 ;
      RECT 12.370 168.715 34.800 168.885 ;
      RECT 12.100 169.115 12.270 171.695 ;
      RECT 14.380 169.115 14.550 171.695 ;
      RECT 18.940 169.115 19.110 171.695 ;
      RECT 23.500 169.115 23.670 171.695 ;
      RECT 28.060 169.115 28.230 171.695 ;
      RECT 32.620 169.115 32.790 171.695 ;
      RECT 34.900 169.115 35.070 171.695 ;
      RECT 16.660 169.665 16.830 171.695 ;
      RECT 21.220 169.665 21.390 172.085 ;
      RECT 25.780 169.665 25.950 172.085 ;
      RECT 30.340 169.665 30.510 171.695 ;
      RECT 14.750 172.315 32.420 172.485 ;
      RECT 1.900 173.115 35.770 173.285 ;
      RECT 1.900 175.515 26.050 175.685 ;
      RECT 1.900 175.685 2.070 179.915 ;
      RECT 25.880 175.685 26.050 180.085 ;
      RECT 12.470 176.315 24.700 176.485 ;
      RECT 12.100 176.715 12.270 178.285 ;
      RECT 13.380 176.715 13.550 178.285 ;
      RECT 15.940 176.715 16.110 178.285 ;
      RECT 18.500 176.715 18.670 178.285 ;
      RECT 21.060 176.715 21.230 178.285 ;
      RECT 23.620 176.715 23.790 178.285 ;
      RECT 24.900 176.715 25.070 178.285 ;
      RECT 14.660 177.275 14.830 178.485 ;
      RECT 17.220 177.275 17.390 178.885 ;
      RECT 19.780 177.275 19.950 178.885 ;
      RECT 22.340 177.275 22.510 178.485 ;
      RECT 13.660 179.115 23.510 179.285 ;
      RECT 1.900 179.915 25.880 180.085 ;
      RECT 1.900 182.315 20.890 182.485 ;
      RECT 1.900 182.485 2.070 185.915 ;
      RECT 20.720 182.485 20.890 186.085 ;
      RECT 14.660 183.115 14.830 184.465 ;
      RECT 17.220 183.115 17.390 184.465 ;
      RECT 12.100 183.455 12.270 184.485 ;
      RECT 13.380 183.455 13.550 184.485 ;
      RECT 15.940 183.455 16.110 184.885 ;
      RECT 18.500 183.455 18.670 184.485 ;
      RECT 19.780 183.455 19.950 184.485 ;
      RECT 12.460 185.115 19.590 185.285 ;
      RECT 1.900 185.915 20.720 186.085 ;
      RECT 1.900 188.315 23.470 188.485 ;
      RECT 1.900 188.485 2.070 201.915 ;
      RECT 23.300 188.485 23.470 202.085 ;
      RECT 12.380 189.115 22.230 189.285 ;
      RECT 12.100 189.515 12.270 200.005 ;
      RECT 13.380 189.515 13.550 200.005 ;
      RECT 15.940 189.515 16.110 200.005 ;
      RECT 18.500 189.515 18.670 200.005 ;
      RECT 21.060 189.515 21.230 200.005 ;
      RECT 22.340 189.515 22.510 200.005 ;
      RECT 14.660 190.155 14.830 200.085 ;
      RECT 17.220 190.155 17.390 200.485 ;
      RECT 19.780 190.155 19.950 200.885 ;
      RECT 13.740 201.115 20.870 201.285 ;
      RECT 1.900 201.915 23.300 202.085 ;
      RECT 1.900 204.315 17.880 204.485 ;
      RECT 1.900 204.485 2.070 211.515 ;
      RECT 17.710 204.485 17.880 211.685 ;
      RECT 14.760 205.115 16.450 205.285 ;
      RECT 14.380 205.515 14.550 209.945 ;
      RECT 12.100 206.215 12.270 210.085 ;
      RECT 16.660 206.215 16.830 210.485 ;
      RECT 12.480 210.715 14.170 210.885 ;
      RECT 1.900 211.515 17.710 211.685 ;
      RECT 1.900 213.915 15.730 214.085 ;
      RECT 1.900 214.085 2.070 219.115 ;
      RECT 15.560 214.085 15.730 219.285 ;
      RECT 13.770 214.715 14.440 214.885 ;
      RECT 13.380 215.115 13.550 217.695 ;
      RECT 12.100 215.665 12.270 217.695 ;
      RECT 14.660 215.665 14.830 218.085 ;
      RECT 12.490 218.315 13.160 218.485 ;
      RECT 1.900 219.115 15.560 219.285 ;
      RECT 1.900 221.515 15.730 221.685 ;
      RECT 1.900 221.685 2.070 225.915 ;
      RECT 15.560 221.685 15.730 226.085 ;
      RECT 13.770 222.315 14.440 222.485 ;
      RECT 13.380 222.715 13.550 224.285 ;
      RECT 12.100 223.275 12.270 224.485 ;
      RECT 14.660 223.275 14.830 224.885 ;
      RECT 12.490 225.115 13.160 225.285 ;
      RECT 1.900 225.915 15.560 226.085 ;
      RECT 1.900 228.315 52.710 228.485 ;
      RECT 1.900 228.485 2.070 237.115 ;
      RECT 52.540 228.485 52.710 237.285 ;
      RECT 12.350 229.115 51.440 229.285 ;
      RECT 14.710 229.515 14.880 235.355 ;
      RECT 15.970 229.515 16.140 235.355 ;
      RECT 18.670 229.515 18.840 235.355 ;
      RECT 19.930 229.515 20.100 235.355 ;
      RECT 22.630 229.515 22.800 235.355 ;
      RECT 23.890 229.515 24.060 235.355 ;
      RECT 26.590 229.515 26.760 235.355 ;
      RECT 27.850 229.515 28.020 235.355 ;
      RECT 30.550 229.515 30.720 235.355 ;
      RECT 31.810 229.515 31.980 235.355 ;
      RECT 33.070 229.515 33.240 235.355 ;
      RECT 35.770 229.515 35.940 235.355 ;
      RECT 37.030 229.515 37.200 235.355 ;
      RECT 39.730 229.515 39.900 235.355 ;
      RECT 40.990 229.515 41.160 235.355 ;
      RECT 43.690 229.515 43.860 235.355 ;
      RECT 44.950 229.515 45.120 235.355 ;
      RECT 47.650 229.515 47.820 235.355 ;
      RECT 48.910 229.515 49.080 235.355 ;
      RECT 12.100 229.915 12.270 235.355 ;
      RECT 12.730 229.915 12.900 235.355 ;
      RECT 13.990 229.915 14.160 235.355 ;
      RECT 16.690 229.915 16.860 235.355 ;
      RECT 17.950 229.915 18.120 235.355 ;
      RECT 20.650 229.915 20.820 235.355 ;
      RECT 21.910 229.915 22.080 235.355 ;
      RECT 24.610 229.915 24.780 235.355 ;
      RECT 25.870 229.915 26.040 235.355 ;
      RECT 28.570 229.915 28.740 235.355 ;
      RECT 29.830 229.915 30.000 235.355 ;
      RECT 33.790 229.915 33.960 235.355 ;
      RECT 35.050 229.915 35.220 235.355 ;
      RECT 37.750 229.915 37.920 235.355 ;
      RECT 39.010 229.915 39.180 235.355 ;
      RECT 41.710 229.915 41.880 235.355 ;
      RECT 42.970 229.915 43.140 235.355 ;
      RECT 45.670 229.915 45.840 235.355 ;
      RECT 46.930 229.915 47.100 235.355 ;
      RECT 49.630 229.915 49.800 235.355 ;
      RECT 50.890 229.915 51.060 235.355 ;
      RECT 51.520 229.915 51.690 235.355 ;
      RECT 13.360 230.605 13.530 235.685 ;
      RECT 15.340 230.605 15.510 236.085 ;
      RECT 17.320 230.605 17.490 235.685 ;
      RECT 19.300 230.605 19.470 236.085 ;
      RECT 21.280 230.605 21.450 235.685 ;
      RECT 23.260 230.605 23.430 236.085 ;
      RECT 25.240 230.605 25.410 235.685 ;
      RECT 27.220 230.605 27.390 236.085 ;
      RECT 29.200 230.605 29.370 235.685 ;
      RECT 31.180 230.605 31.350 236.085 ;
      RECT 32.440 230.605 32.610 236.085 ;
      RECT 34.420 230.605 34.590 235.685 ;
      RECT 36.400 230.605 36.570 236.085 ;
      RECT 38.380 230.605 38.550 235.685 ;
      RECT 40.360 230.605 40.530 236.085 ;
      RECT 42.340 230.605 42.510 235.685 ;
      RECT 44.320 230.605 44.490 236.085 ;
      RECT 46.300 230.605 46.470 235.685 ;
      RECT 48.280 230.605 48.450 236.085 ;
      RECT 50.260 230.605 50.430 235.685 ;
      RECT 13.030 236.315 50.760 236.485 ;
      RECT 1.900 237.115 52.540 237.285 ;
      RECT 1.260 243.115 59.370 243.285 ;
      RECT 1.260 243.285 1.430 253.515 ;
      RECT 59.200 243.285 59.370 253.685 ;
      RECT 1.900 243.915 58.730 244.085 ;
      RECT 1.900 244.085 2.070 252.715 ;
      RECT 58.560 244.085 58.730 252.885 ;
      RECT 12.440 244.715 57.650 244.885 ;
      RECT 15.160 245.115 15.330 250.955 ;
      RECT 16.720 245.115 16.890 250.955 ;
      RECT 19.720 245.115 19.890 250.955 ;
      RECT 21.280 245.115 21.450 250.955 ;
      RECT 24.280 245.115 24.450 250.955 ;
      RECT 25.840 245.115 26.010 250.955 ;
      RECT 28.840 245.115 29.010 250.955 ;
      RECT 30.400 245.115 30.570 250.955 ;
      RECT 33.400 245.115 33.570 250.955 ;
      RECT 34.960 245.115 35.130 250.955 ;
      RECT 36.520 245.115 36.690 250.955 ;
      RECT 39.520 245.115 39.690 250.955 ;
      RECT 41.080 245.115 41.250 250.955 ;
      RECT 44.080 245.115 44.250 250.955 ;
      RECT 45.640 245.115 45.810 250.955 ;
      RECT 48.640 245.115 48.810 250.955 ;
      RECT 50.200 245.115 50.370 250.955 ;
      RECT 53.200 245.115 53.370 250.955 ;
      RECT 54.760 245.115 54.930 250.955 ;
      RECT 12.100 245.515 12.270 250.955 ;
      RECT 12.880 245.515 13.050 250.955 ;
      RECT 14.440 245.515 14.610 250.955 ;
      RECT 17.440 245.515 17.610 250.955 ;
      RECT 19.000 245.515 19.170 250.955 ;
      RECT 22.000 245.515 22.170 250.955 ;
      RECT 23.560 245.515 23.730 250.955 ;
      RECT 26.560 245.515 26.730 250.955 ;
      RECT 28.120 245.515 28.290 250.955 ;
      RECT 31.120 245.515 31.290 250.955 ;
      RECT 32.680 245.515 32.850 250.955 ;
      RECT 37.240 245.515 37.410 250.955 ;
      RECT 38.800 245.515 38.970 250.955 ;
      RECT 41.800 245.515 41.970 250.955 ;
      RECT 43.360 245.515 43.530 250.955 ;
      RECT 46.360 245.515 46.530 250.955 ;
      RECT 47.920 245.515 48.090 250.955 ;
      RECT 50.920 245.515 51.090 250.955 ;
      RECT 52.480 245.515 52.650 250.955 ;
      RECT 55.480 245.515 55.650 250.955 ;
      RECT 57.040 245.515 57.210 250.955 ;
      RECT 57.820 245.515 57.990 250.955 ;
      RECT 13.660 246.205 13.830 251.285 ;
      RECT 15.940 246.205 16.110 251.685 ;
      RECT 18.220 246.205 18.390 251.285 ;
      RECT 20.500 246.205 20.670 251.685 ;
      RECT 22.780 246.205 22.950 251.285 ;
      RECT 25.060 246.205 25.230 251.685 ;
      RECT 27.340 246.205 27.510 251.285 ;
      RECT 29.620 246.205 29.790 251.685 ;
      RECT 31.900 246.205 32.070 251.285 ;
      RECT 34.180 246.205 34.350 251.685 ;
      RECT 35.740 246.205 35.910 251.685 ;
      RECT 38.020 246.205 38.190 251.285 ;
      RECT 40.300 246.205 40.470 251.685 ;
      RECT 42.580 246.205 42.750 251.285 ;
      RECT 44.860 246.205 45.030 251.685 ;
      RECT 47.140 246.205 47.310 251.285 ;
      RECT 49.420 246.205 49.590 251.685 ;
      RECT 51.700 246.205 51.870 251.285 ;
      RECT 53.980 246.205 54.150 251.685 ;
      RECT 56.260 246.205 56.430 251.285 ;
      RECT 13.120 251.915 56.970 252.085 ;
      RECT 1.900 252.715 58.560 252.885 ;
      RECT 1.260 253.515 59.200 253.685 ;
      RECT 1.900 259.515 21.750 259.685 ;
      RECT 1.900 259.685 2.070 263.515 ;
      RECT 21.580 259.685 21.750 263.685 ;
      RECT 16.740 260.315 20.470 260.485 ;
      RECT 16.380 260.715 16.550 261.695 ;
      RECT 12.100 261.365 12.270 262.085 ;
      RECT 20.660 261.365 20.830 262.485 ;
      RECT 12.460 262.715 16.190 262.885 ;
      RECT 1.900 263.515 21.580 263.685 ;
      RECT 1.900 265.915 31.640 266.085 ;
      RECT 1.900 266.085 2.070 271.115 ;
      RECT 31.470 266.085 31.640 271.285 ;
      RECT 12.470 266.715 30.140 266.885 ;
      RECT 12.100 267.115 12.270 268.810 ;
      RECT 14.380 267.115 14.550 268.810 ;
      RECT 18.940 267.115 19.110 268.810 ;
      RECT 23.500 267.115 23.670 268.810 ;
      RECT 28.060 267.115 28.230 268.810 ;
      RECT 30.340 267.115 30.510 268.810 ;
      RECT 16.660 267.800 16.830 269.285 ;
      RECT 21.220 267.800 21.390 269.685 ;
      RECT 25.780 267.800 25.950 270.085 ;
      RECT 14.680 270.315 27.930 270.485 ;
      RECT 1.900 271.115 31.470 271.285 ;
      RECT 1.900 273.515 21.750 273.685 ;
      RECT 1.900 273.685 2.070 277.915 ;
      RECT 21.580 273.685 21.750 278.085 ;
      RECT 16.740 274.315 20.470 274.485 ;
      RECT 16.380 274.715 16.550 276.285 ;
      RECT 12.100 275.275 12.270 276.485 ;
      RECT 20.660 275.275 20.830 276.885 ;
      RECT 12.460 277.115 16.190 277.285 ;
      RECT 1.900 277.915 21.580 278.085 ;
      RECT 1.900 280.315 29.920 280.485 ;
      RECT 1.900 280.485 2.070 285.515 ;
      RECT 29.750 280.485 29.920 285.685 ;
      RECT 20.700 281.115 28.510 281.285 ;
      RECT 20.380 281.515 20.550 284.095 ;
      RECT 12.100 282.065 12.270 284.095 ;
      RECT 28.660 282.065 28.830 284.485 ;
      RECT 12.420 284.715 20.230 284.885 ;
      RECT 1.900 285.515 29.750 285.685 ;
      RECT 1.900 287.915 20.890 288.085 ;
      RECT 1.900 288.085 2.070 294.715 ;
      RECT 20.720 288.085 20.890 294.885 ;
      RECT 14.660 288.715 14.830 292.925 ;
      RECT 17.220 288.715 17.390 292.925 ;
      RECT 12.100 289.195 12.270 293.285 ;
      RECT 13.380 289.195 13.550 293.285 ;
      RECT 15.940 289.195 16.110 293.685 ;
      RECT 18.500 289.195 18.670 293.285 ;
      RECT 19.780 289.195 19.950 293.285 ;
      RECT 12.460 293.915 19.590 294.085 ;
      RECT 1.900 294.715 20.720 294.885 ;
      RECT 1.900 297.115 26.050 297.285 ;
      RECT 1.900 297.285 2.070 302.315 ;
      RECT 25.880 297.285 26.050 302.485 ;
      RECT 12.470 297.915 24.700 298.085 ;
      RECT 12.100 298.315 12.270 300.895 ;
      RECT 13.380 298.315 13.550 300.895 ;
      RECT 15.940 298.315 16.110 300.895 ;
      RECT 18.500 298.315 18.670 300.895 ;
      RECT 21.060 298.315 21.230 300.895 ;
      RECT 23.620 298.315 23.790 300.895 ;
      RECT 24.900 298.315 25.070 300.895 ;
      RECT 14.660 298.865 14.830 300.895 ;
      RECT 17.220 298.865 17.390 301.285 ;
      RECT 19.780 298.865 19.950 301.285 ;
      RECT 22.340 298.865 22.510 300.895 ;
      RECT 13.660 301.515 23.510 301.685 ;
      RECT 1.900 302.315 25.880 302.485 ;
      RECT 1.900 304.715 35.940 304.885 ;
      RECT 1.900 304.885 2.070 311.915 ;
      RECT 35.770 304.885 35.940 312.085 ;
      RECT 12.370 305.515 34.800 305.685 ;
      RECT 12.100 305.915 12.270 310.345 ;
      RECT 14.380 305.915 14.550 310.345 ;
      RECT 18.940 305.915 19.110 310.345 ;
      RECT 23.500 305.915 23.670 310.345 ;
      RECT 28.060 305.915 28.230 310.345 ;
      RECT 32.620 305.915 32.790 310.345 ;
      RECT 34.900 305.915 35.070 310.345 ;
      RECT 16.660 306.615 16.830 310.485 ;
      RECT 21.220 306.615 21.390 310.885 ;
      RECT 25.780 306.615 25.950 310.885 ;
      RECT 30.340 306.615 30.510 310.485 ;
      RECT 14.750 311.115 32.420 311.285 ;
      RECT 1.900 311.915 35.770 312.085 ;
      RECT 1.900 314.315 22.180 314.485 ;
      RECT 1.900 314.485 2.070 318.715 ;
      RECT 22.010 314.485 22.180 318.885 ;
      RECT 12.330 315.115 21.160 315.285 ;
      RECT 12.100 315.515 12.270 317.210 ;
      RECT 14.380 315.515 14.550 317.210 ;
      RECT 18.940 315.515 19.110 317.210 ;
      RECT 21.220 315.515 21.390 317.210 ;
      RECT 16.660 316.200 16.830 317.685 ;
      RECT 14.710 317.915 18.780 318.085 ;
      RECT 1.900 318.715 22.010 318.885 ;
      RECT 1.900 321.115 18.310 321.285 ;
      RECT 1.900 321.285 2.070 328.315 ;
      RECT 18.140 321.285 18.310 328.485 ;
      RECT 12.370 321.915 17.120 322.085 ;
      RECT 12.100 322.315 12.270 326.745 ;
      RECT 13.380 322.315 13.550 326.745 ;
      RECT 15.940 322.315 16.110 326.745 ;
      RECT 17.220 322.315 17.390 326.745 ;
      RECT 14.660 323.015 14.830 326.885 ;
      RECT 13.730 327.515 15.760 327.685 ;
      RECT 1.900 328.315 18.140 328.485 ;
      RECT 0.610 330.715 60.450 330.885 ;
      RECT 0.610 330.885 0.780 357.515 ;
      RECT 60.280 330.885 60.450 357.685 ;
      RECT 1.900 332.315 59.160 332.485 ;
      RECT 1.900 332.485 2.070 345.515 ;
      RECT 58.990 332.485 59.160 345.685 ;
      RECT 12.450 333.115 58.000 333.285 ;
      RECT 12.100 333.515 12.270 344.005 ;
      RECT 14.380 333.515 14.550 344.005 ;
      RECT 18.940 333.515 19.110 344.005 ;
      RECT 19.660 333.515 19.830 344.005 ;
      RECT 24.220 333.515 24.390 344.005 ;
      RECT 24.940 333.515 25.110 344.005 ;
      RECT 29.500 333.515 29.670 344.005 ;
      RECT 30.220 333.515 30.390 344.005 ;
      RECT 34.780 333.515 34.950 344.005 ;
      RECT 35.500 333.515 35.670 344.005 ;
      RECT 40.060 333.515 40.230 344.005 ;
      RECT 40.780 333.515 40.950 344.005 ;
      RECT 45.340 333.515 45.510 344.005 ;
      RECT 46.060 333.515 46.230 344.005 ;
      RECT 50.620 333.515 50.790 344.005 ;
      RECT 51.340 333.515 51.510 344.005 ;
      RECT 55.900 333.515 56.070 344.005 ;
      RECT 58.180 333.515 58.350 344.005 ;
      RECT 16.660 334.155 16.830 344.085 ;
      RECT 21.940 334.155 22.110 344.485 ;
      RECT 27.220 334.155 27.390 344.085 ;
      RECT 32.500 334.155 32.670 344.485 ;
      RECT 37.780 334.155 37.950 344.485 ;
      RECT 43.060 334.155 43.230 344.085 ;
      RECT 48.340 334.155 48.510 344.485 ;
      RECT 53.620 334.155 53.790 344.085 ;
      RECT 14.660 344.715 55.790 344.885 ;
      RECT 1.900 345.515 58.990 345.685 ;
      RECT 1.900 347.915 20.890 348.085 ;
      RECT 1.900 348.085 2.070 355.915 ;
      RECT 20.720 348.085 20.890 356.085 ;
      RECT 12.350 348.715 19.820 348.885 ;
      RECT 12.100 349.115 12.270 354.555 ;
      RECT 12.880 349.115 13.050 354.555 ;
      RECT 14.440 349.115 14.610 354.555 ;
      RECT 16.000 349.115 16.170 354.555 ;
      RECT 17.560 349.115 17.730 354.555 ;
      RECT 19.120 349.115 19.290 354.555 ;
      RECT 19.900 349.115 20.070 354.555 ;
      RECT 13.660 349.805 13.830 354.885 ;
      RECT 15.220 349.805 15.390 354.885 ;
      RECT 16.780 349.805 16.950 354.885 ;
      RECT 18.340 349.805 18.510 354.885 ;
      RECT 13.200 355.115 18.970 355.285 ;
      RECT 1.900 355.915 20.720 356.085 ;
      RECT 0.610 357.515 60.280 357.685 ;
    LAYER met1 ;
      RECT 1.855 0.270 40.715 0.530 ;
      RECT 1.855 0.530 2.115 6.670 ;
      RECT 40.455 0.530 40.715 6.930 ;
      RECT 11.140 1.070 39.330 1.330 ;
      RECT 11.140 1.470 39.690 1.730 ;
      RECT 10.720 4.670 35.130 4.930 ;
      RECT 10.300 5.070 30.570 5.330 ;
      RECT 9.880 5.470 26.025 5.730 ;
      RECT 10.720 5.870 36.990 6.130 ;
      RECT 1.855 6.670 40.455 6.930 ;
      RECT 1.855 9.070 26.955 9.330 ;
      RECT 1.855 9.330 2.115 13.870 ;
      RECT 26.695 9.330 26.955 14.130 ;
      RECT 11.140 9.870 25.650 10.130 ;
      RECT 11.140 10.270 26.010 10.530 ;
      RECT 9.460 12.270 16.905 12.530 ;
      RECT 9.040 12.670 21.465 12.930 ;
      RECT 10.720 13.070 23.490 13.330 ;
      RECT 1.855 13.870 26.695 14.130 ;
      RECT 1.855 16.270 17.925 16.530 ;
      RECT 1.855 16.530 2.115 24.270 ;
      RECT 17.665 16.530 17.925 24.530 ;
      RECT 9.880 17.070 16.470 17.330 ;
      RECT 9.880 17.470 17.010 17.730 ;
      RECT 9.880 23.070 15.450 23.330 ;
      RECT 8.620 23.470 15.930 23.730 ;
      RECT 1.855 24.270 17.665 24.530 ;
      RECT 1.855 26.670 17.925 26.930 ;
      RECT 1.855 26.930 2.115 34.670 ;
      RECT 17.665 26.930 17.925 34.930 ;
      RECT 9.040 27.470 16.470 27.730 ;
      RECT 9.040 27.870 17.010 28.130 ;
      RECT 8.200 33.470 15.450 33.730 ;
      RECT 8.620 33.870 15.930 34.130 ;
      RECT 1.855 34.670 17.665 34.930 ;
      RECT 1.855 37.070 22.225 37.330 ;
      RECT 1.855 37.330 2.115 40.670 ;
      RECT 21.965 37.330 22.225 40.930 ;
      RECT 11.140 37.870 21.210 38.130 ;
      RECT 11.140 38.270 21.450 38.530 ;
      RECT 8.620 39.470 16.905 39.730 ;
      RECT 8.620 39.870 18.690 40.130 ;
      RECT 1.855 40.670 21.965 40.930 ;
      RECT 1.855 43.070 63.075 43.330 ;
      RECT 1.855 43.330 2.115 47.070 ;
      RECT 62.815 43.330 63.075 47.330 ;
      RECT 11.140 43.870 61.650 44.130 ;
      RECT 11.140 44.270 62.010 44.530 ;
      RECT 7.780 45.470 28.905 45.730 ;
      RECT 7.360 45.870 45.465 46.130 ;
      RECT 10.720 46.270 53.370 46.530 ;
      RECT 1.855 47.070 62.815 47.330 ;
      RECT 1.855 49.470 18.355 49.730 ;
      RECT 1.855 49.730 2.115 53.070 ;
      RECT 18.095 49.730 18.355 53.330 ;
      RECT 11.140 50.270 17.050 50.530 ;
      RECT 11.140 50.670 17.450 50.930 ;
      RECT 6.940 51.870 14.905 52.130 ;
      RECT 7.360 52.270 15.790 52.530 ;
      RECT 1.855 53.070 18.095 53.330 ;
      RECT 1.855 55.470 22.225 55.730 ;
      RECT 1.855 55.730 2.115 59.070 ;
      RECT 21.965 55.730 22.225 59.330 ;
      RECT 11.140 56.270 21.210 56.530 ;
      RECT 11.140 56.670 21.450 56.930 ;
      RECT 6.520 57.870 16.905 58.130 ;
      RECT 10.720 58.270 18.690 58.530 ;
      RECT 1.855 59.070 21.965 59.330 ;
      RECT 1.855 61.470 21.795 61.730 ;
      RECT 1.855 61.730 2.115 65.470 ;
      RECT 21.535 61.730 21.795 65.730 ;
      RECT 6.100 62.270 20.370 62.530 ;
      RECT 6.520 62.670 16.625 62.930 ;
      RECT 6.520 63.870 12.345 64.130 ;
      RECT 6.940 64.270 20.905 64.530 ;
      RECT 9.880 64.670 16.090 64.930 ;
      RECT 1.855 65.470 21.535 65.730 ;
      RECT 1.855 67.870 20.935 68.130 ;
      RECT 1.855 68.130 2.115 72.670 ;
      RECT 20.675 68.130 20.935 72.930 ;
      RECT 8.200 68.670 17.450 68.930 ;
      RECT 6.520 71.070 20.010 71.330 ;
      RECT 6.940 71.470 16.185 71.730 ;
      RECT 6.520 71.870 19.590 72.130 ;
      RECT 1.855 72.670 20.675 72.930 ;
      RECT 1.855 75.070 38.995 75.330 ;
      RECT 1.855 75.330 2.115 89.470 ;
      RECT 38.735 75.330 38.995 89.730 ;
      RECT 8.200 75.870 37.550 76.130 ;
      RECT 8.200 76.270 37.930 76.530 ;
      RECT 6.520 86.670 14.905 86.930 ;
      RECT 6.100 87.070 30.250 87.330 ;
      RECT 9.880 87.470 27.690 87.730 ;
      RECT 8.620 87.870 32.825 88.130 ;
      RECT 7.780 88.270 35.385 88.530 ;
      RECT 6.940 88.670 36.110 88.930 ;
      RECT 1.855 89.470 38.735 89.730 ;
      RECT 1.855 91.870 18.355 92.130 ;
      RECT 1.855 92.130 2.115 97.070 ;
      RECT 18.095 92.130 18.355 97.330 ;
      RECT 8.200 92.670 17.050 92.930 ;
      RECT 8.200 93.070 17.450 93.330 ;
      RECT 9.460 95.470 14.905 95.730 ;
      RECT 9.460 96.270 15.790 96.530 ;
      RECT 1.855 97.070 18.095 97.330 ;
      RECT 1.855 99.470 17.925 99.730 ;
      RECT 1.855 99.730 2.115 107.470 ;
      RECT 17.665 99.730 17.925 107.730 ;
      RECT 6.520 100.270 16.470 100.530 ;
      RECT 6.520 100.670 17.010 100.930 ;
      RECT 11.140 106.270 15.450 106.530 ;
      RECT 9.460 106.670 15.930 106.930 ;
      RECT 1.855 107.470 17.665 107.730 ;
      RECT 1.855 109.870 30.395 110.130 ;
      RECT 1.855 110.130 2.115 113.870 ;
      RECT 30.135 110.130 30.395 114.130 ;
      RECT 8.200 110.670 28.990 110.930 ;
      RECT 8.200 111.070 29.450 111.330 ;
      RECT 7.360 112.670 20.905 112.930 ;
      RECT 7.780 113.070 24.850 113.330 ;
      RECT 1.855 113.870 30.135 114.130 ;
      RECT 0.565 116.270 39.425 116.530 ;
      RECT 0.565 116.530 0.825 142.270 ;
      RECT 39.165 116.530 39.425 142.530 ;
      RECT 1.855 117.470 17.925 117.730 ;
      RECT 1.855 117.730 2.115 125.470 ;
      RECT 17.665 117.730 17.925 125.730 ;
      RECT 9.460 118.270 16.470 118.530 ;
      RECT 9.460 118.670 17.010 118.930 ;
      RECT 8.620 124.270 15.450 124.530 ;
      RECT 7.780 124.670 15.930 124.930 ;
      RECT 1.855 125.470 17.665 125.730 ;
      RECT 1.855 127.870 38.135 128.130 ;
      RECT 1.855 128.130 2.115 141.070 ;
      RECT 37.875 128.130 38.135 141.330 ;
      RECT 11.140 128.670 36.870 128.930 ;
      RECT 11.140 129.070 37.290 129.330 ;
      RECT 7.360 139.470 32.730 139.730 ;
      RECT 9.460 139.870 27.450 140.130 ;
      RECT 5.680 140.270 34.710 140.530 ;
      RECT 1.855 141.070 37.875 141.330 ;
      RECT 0.565 142.270 39.165 142.530 ;
      RECT 1.855 144.670 18.355 144.930 ;
      RECT 1.855 144.930 2.115 149.870 ;
      RECT 18.095 144.930 18.355 150.130 ;
      RECT 11.140 145.470 17.050 145.730 ;
      RECT 11.140 145.870 17.450 146.130 ;
      RECT 7.780 148.270 14.905 148.530 ;
      RECT 5.260 149.070 15.790 149.330 ;
      RECT 1.855 149.870 18.095 150.130 ;
      RECT 1.855 152.270 18.355 152.530 ;
      RECT 1.855 152.530 2.115 165.470 ;
      RECT 18.095 152.530 18.355 165.730 ;
      RECT 8.200 153.070 17.050 153.330 ;
      RECT 8.200 153.470 17.450 153.730 ;
      RECT 7.780 163.870 14.905 164.130 ;
      RECT 6.940 164.670 15.790 164.930 ;
      RECT 1.855 165.470 18.095 165.730 ;
      RECT 1.855 167.870 35.985 168.130 ;
      RECT 1.855 168.130 2.115 173.070 ;
      RECT 35.725 168.130 35.985 173.330 ;
      RECT 11.140 168.670 34.710 168.930 ;
      RECT 11.140 169.070 35.130 169.330 ;
      RECT 4.840 171.470 30.570 171.730 ;
      RECT 5.260 171.870 26.010 172.130 ;
      RECT 4.840 172.270 32.370 172.530 ;
      RECT 1.855 173.070 35.725 173.330 ;
      RECT 1.855 175.470 26.095 175.730 ;
      RECT 1.855 175.730 2.115 179.870 ;
      RECT 25.835 175.730 26.095 180.130 ;
      RECT 11.140 176.270 24.670 176.530 ;
      RECT 11.140 176.670 25.130 176.930 ;
      RECT 4.420 178.270 22.570 178.530 ;
      RECT 5.680 178.670 20.010 178.930 ;
      RECT 4.420 179.070 23.410 179.330 ;
      RECT 1.855 179.870 25.835 180.130 ;
      RECT 1.855 182.270 20.935 182.530 ;
      RECT 1.855 182.530 2.115 185.870 ;
      RECT 20.675 182.530 20.935 186.130 ;
      RECT 11.140 183.070 17.450 183.330 ;
      RECT 4.000 184.270 20.010 184.530 ;
      RECT 3.580 184.670 16.185 184.930 ;
      RECT 4.000 185.070 19.590 185.330 ;
      RECT 1.855 185.870 20.675 186.130 ;
      RECT 1.855 188.270 23.515 188.530 ;
      RECT 1.855 188.530 2.115 201.870 ;
      RECT 23.255 188.530 23.515 202.130 ;
      RECT 8.200 189.070 22.130 189.330 ;
      RECT 8.200 189.470 22.570 189.730 ;
      RECT 7.780 199.870 14.905 200.130 ;
      RECT 3.160 200.270 17.465 200.530 ;
      RECT 2.740 200.670 20.025 200.930 ;
      RECT 6.940 201.070 20.870 201.330 ;
      RECT 1.855 201.870 23.255 202.130 ;
      RECT 1.855 204.270 17.925 204.530 ;
      RECT 1.855 204.530 2.115 211.470 ;
      RECT 17.665 204.530 17.925 211.730 ;
      RECT 7.360 205.070 16.470 205.330 ;
      RECT 7.780 205.470 14.625 205.730 ;
      RECT 4.840 209.870 12.345 210.130 ;
      RECT 5.260 210.270 16.905 210.530 ;
      RECT 9.460 210.670 14.190 210.930 ;
      RECT 1.855 211.470 17.665 211.730 ;
      RECT 1.855 213.870 15.775 214.130 ;
      RECT 1.855 214.130 2.115 219.070 ;
      RECT 15.515 214.130 15.775 219.330 ;
      RECT 10.300 214.670 14.430 214.930 ;
      RECT 3.160 215.070 13.625 215.330 ;
      RECT 4.420 217.470 12.345 217.730 ;
      RECT 5.680 217.870 14.905 218.130 ;
      RECT 7.360 218.270 13.150 218.530 ;
      RECT 1.855 219.070 15.515 219.330 ;
      RECT 1.855 221.470 15.775 221.730 ;
      RECT 1.855 221.730 2.115 225.870 ;
      RECT 15.515 221.730 15.775 226.130 ;
      RECT 9.040 222.270 14.430 222.530 ;
      RECT 2.740 222.670 13.625 222.930 ;
      RECT 4.000 224.270 12.345 224.530 ;
      RECT 3.580 224.670 14.905 224.930 ;
      RECT 10.300 225.070 13.150 225.330 ;
      RECT 1.855 225.870 15.515 226.130 ;
      RECT 1.855 228.270 52.755 228.530 ;
      RECT 1.855 228.530 2.115 237.070 ;
      RECT 52.495 228.530 52.755 237.330 ;
      RECT 5.260 229.070 51.480 229.330 ;
      RECT 4.420 229.470 49.140 229.730 ;
      RECT 5.260 229.870 51.750 230.130 ;
      RECT 10.300 235.470 50.490 235.730 ;
      RECT 7.360 235.870 48.510 236.130 ;
      RECT 3.580 236.270 50.760 236.530 ;
      RECT 1.855 237.070 52.495 237.330 ;
      RECT 1.215 243.070 59.415 243.330 ;
      RECT 1.215 243.330 1.475 253.470 ;
      RECT 59.155 243.330 59.415 253.730 ;
      RECT 1.855 243.870 58.775 244.130 ;
      RECT 1.855 244.130 2.115 252.670 ;
      RECT 58.515 244.130 58.775 252.930 ;
      RECT 5.260 244.670 57.690 244.930 ;
      RECT 4.420 245.070 54.990 245.330 ;
      RECT 5.260 245.470 58.050 245.730 ;
      RECT 6.100 251.070 56.490 251.330 ;
      RECT 10.300 251.470 54.210 251.730 ;
      RECT 9.460 251.870 56.970 252.130 ;
      RECT 1.855 252.670 58.515 252.930 ;
      RECT 1.215 253.470 59.155 253.730 ;
      RECT 1.855 259.470 21.795 259.730 ;
      RECT 1.855 259.730 2.115 263.470 ;
      RECT 21.535 259.730 21.795 263.730 ;
      RECT 6.520 260.270 20.370 260.530 ;
      RECT 7.780 260.670 16.625 260.930 ;
      RECT 6.940 261.870 12.345 262.130 ;
      RECT 9.460 262.270 20.905 262.530 ;
      RECT 6.100 262.670 16.090 262.930 ;
      RECT 1.855 263.470 21.535 263.730 ;
      RECT 1.855 265.870 31.685 266.130 ;
      RECT 1.855 266.130 2.115 271.070 ;
      RECT 31.425 266.130 31.685 271.330 ;
      RECT 11.140 266.670 30.090 266.930 ;
      RECT 11.140 267.070 30.570 267.330 ;
      RECT 7.780 269.070 16.905 269.330 ;
      RECT 5.260 269.470 21.465 269.730 ;
      RECT 7.780 269.870 26.025 270.130 ;
      RECT 10.720 270.270 27.930 270.530 ;
      RECT 1.855 271.070 31.425 271.330 ;
      RECT 1.855 273.470 21.795 273.730 ;
      RECT 1.855 273.730 2.115 277.870 ;
      RECT 21.535 273.730 21.795 278.130 ;
      RECT 6.100 274.270 20.370 274.530 ;
      RECT 5.260 274.670 16.625 274.930 ;
      RECT 6.100 276.270 12.345 276.530 ;
      RECT 5.260 276.670 20.905 276.930 ;
      RECT 10.300 277.070 16.090 277.330 ;
      RECT 1.855 277.870 21.535 278.130 ;
      RECT 1.855 280.270 29.965 280.530 ;
      RECT 1.855 280.530 2.115 285.470 ;
      RECT 29.705 280.530 29.965 285.730 ;
      RECT 10.300 281.070 28.530 281.330 ;
      RECT 7.780 281.470 20.625 281.730 ;
      RECT 7.780 283.870 12.345 284.130 ;
      RECT 4.420 284.270 28.905 284.530 ;
      RECT 3.580 284.670 20.250 284.930 ;
      RECT 1.855 285.470 29.705 285.730 ;
      RECT 1.855 287.870 20.935 288.130 ;
      RECT 1.855 288.130 2.115 294.670 ;
      RECT 20.675 288.130 20.935 294.930 ;
      RECT 8.200 288.670 17.450 288.930 ;
      RECT 6.940 293.070 20.010 293.330 ;
      RECT 9.460 293.470 16.185 293.730 ;
      RECT 6.940 293.870 19.590 294.130 ;
      RECT 1.855 294.670 20.675 294.930 ;
      RECT 1.855 297.070 26.095 297.330 ;
      RECT 1.855 297.330 2.115 302.270 ;
      RECT 25.835 297.330 26.095 302.530 ;
      RECT 8.200 297.870 24.670 298.130 ;
      RECT 8.200 298.270 25.130 298.530 ;
      RECT 6.100 300.670 22.570 300.930 ;
      RECT 5.260 301.070 20.010 301.330 ;
      RECT 6.100 301.470 23.410 301.730 ;
      RECT 1.855 302.270 25.835 302.530 ;
      RECT 1.855 304.670 35.985 304.930 ;
      RECT 1.855 304.930 2.115 311.870 ;
      RECT 35.725 304.930 35.985 312.130 ;
      RECT 8.200 305.470 34.710 305.730 ;
      RECT 8.200 305.870 35.130 306.130 ;
      RECT 7.780 310.270 30.570 310.530 ;
      RECT 4.420 310.670 26.010 310.930 ;
      RECT 7.780 311.070 32.370 311.330 ;
      RECT 1.855 311.870 35.725 312.130 ;
      RECT 1.855 314.270 22.225 314.530 ;
      RECT 1.855 314.530 2.115 318.670 ;
      RECT 21.965 314.530 22.225 318.930 ;
      RECT 11.140 315.070 21.210 315.330 ;
      RECT 11.140 315.470 21.450 315.730 ;
      RECT 9.460 317.470 16.905 317.730 ;
      RECT 10.720 317.870 18.690 318.130 ;
      RECT 1.855 318.670 21.965 318.930 ;
      RECT 1.855 321.070 18.355 321.330 ;
      RECT 1.855 321.330 2.115 328.270 ;
      RECT 18.095 321.330 18.355 328.530 ;
      RECT 8.200 321.870 17.050 322.130 ;
      RECT 8.200 322.270 17.450 322.530 ;
      RECT 9.460 326.670 14.905 326.930 ;
      RECT 4.420 327.470 15.790 327.730 ;
      RECT 1.855 328.270 18.095 328.530 ;
      RECT 0.565 330.670 60.495 330.930 ;
      RECT 0.565 330.930 0.825 357.470 ;
      RECT 60.235 330.930 60.495 357.730 ;
      RECT 1.855 332.270 59.205 332.530 ;
      RECT 1.855 332.530 2.115 345.470 ;
      RECT 58.945 332.530 59.205 345.730 ;
      RECT 8.200 333.070 58.050 333.330 ;
      RECT 8.200 333.470 58.410 333.730 ;
      RECT 10.300 343.870 53.850 344.130 ;
      RECT 3.580 344.270 48.570 344.530 ;
      RECT 5.260 344.670 55.710 344.930 ;
      RECT 1.855 345.470 58.945 345.730 ;
      RECT 1.855 347.870 20.935 348.130 ;
      RECT 1.855 348.130 2.115 355.870 ;
      RECT 20.675 348.130 20.935 356.130 ;
      RECT 3.580 348.670 19.830 348.930 ;
      RECT 3.580 349.070 20.130 349.330 ;
      RECT 8.620 354.670 18.570 354.930 ;
      RECT 9.460 355.070 18.930 355.330 ;
      RECT 1.855 355.870 20.675 356.130 ;
      RECT 0.565 357.470 60.235 357.730 ;
    LAYER met2 ;
      RECT 11.160 0.215 11.440 318.985 ;
      RECT 10.740 4.615 11.020 318.185 ;
      RECT 10.320 5.015 10.600 235.785 ;
      RECT 9.900 5.415 10.180 17.785 ;
      RECT 9.480 12.215 9.760 106.985 ;
      RECT 9.060 12.615 9.340 222.585 ;
      RECT 9.900 23.015 10.180 87.785 ;
      RECT 8.640 23.415 8.920 88.185 ;
      RECT 8.220 33.415 8.500 357.785 ;
      RECT 7.800 45.415 8.080 113.385 ;
      RECT 7.380 45.815 7.660 112.985 ;
      RECT 6.960 51.815 7.240 201.385 ;
      RECT 6.540 57.815 6.820 62.985 ;
      RECT 6.120 62.215 6.400 274.585 ;
      RECT 6.540 63.815 6.820 72.185 ;
      RECT 6.540 86.615 6.820 260.585 ;
      RECT 9.480 118.215 9.760 210.985 ;
      RECT 8.640 124.215 8.920 354.985 ;
      RECT 7.800 124.615 8.080 175.955 ;
      RECT 7.380 139.415 7.660 236.185 ;
      RECT 5.700 140.215 5.980 218.185 ;
      RECT 5.280 149.015 5.560 210.585 ;
      RECT 4.860 171.415 5.140 210.185 ;
      RECT 4.440 178.215 4.720 217.785 ;
      RECT 4.020 184.215 4.300 224.585 ;
      RECT 3.600 184.615 3.880 236.585 ;
      RECT 7.800 199.815 8.080 205.785 ;
      RECT 3.180 200.215 3.460 215.385 ;
      RECT 2.760 200.615 3.040 222.985 ;
      RECT 9.480 216.535 9.760 293.785 ;
      RECT 5.280 228.215 5.560 252.985 ;
      RECT 4.440 229.415 4.720 245.385 ;
      RECT 10.320 251.415 10.600 344.185 ;
      RECT 7.800 260.615 8.080 269.385 ;
      RECT 6.960 261.815 7.240 294.185 ;
      RECT 5.280 269.415 5.560 274.985 ;
      RECT 7.800 269.815 8.080 281.785 ;
      RECT 6.120 276.215 6.400 301.785 ;
      RECT 5.280 276.615 5.560 344.985 ;
      RECT 7.800 283.815 8.080 311.385 ;
      RECT 4.440 284.215 4.720 327.785 ;
      RECT 3.600 284.615 3.880 349.385 ;
      RECT 9.480 315.445 9.760 355.385 ;
    LAYER met3 ;
      RECT 42.190 85.860 54.000 96.140 ;
      RECT 6.935 86.145 42.190 86.475 ;
      RECT 9.875 86.775 41.790 87.105 ;
      RECT 39.125 148.660 65.935 173.940 ;
      RECT 8.195 149.145 39.125 149.475 ;
      RECT 6.935 149.775 38.725 150.105 ;
      RECT 0.920 159.855 11.465 160.185 ;
      RECT 0.920 161.745 11.045 162.075 ;
      RECT 39.125 175.460 50.935 185.740 ;
      RECT 7.775 175.605 39.125 175.935 ;
      RECT 5.255 176.235 38.725 176.565 ;
      RECT 26.710 187.060 38.520 197.340 ;
      RECT 10.295 187.575 26.710 187.905 ;
      RECT 3.575 188.205 26.310 188.535 ;
      RECT 0.920 195.765 8.525 196.095 ;
      RECT 26.710 198.660 35.520 205.940 ;
      RECT 7.355 198.915 26.710 199.245 ;
      RECT 5.675 199.545 26.310 199.875 ;
      RECT 18.970 215.460 30.780 225.740 ;
      RECT 6.095 215.925 18.970 216.255 ;
      RECT 9.455 216.555 18.570 216.885 ;
      RECT 0.920 237.345 4.745 237.675 ;
      RECT 0.920 239.865 8.945 240.195 ;
      RECT 0.920 240.495 5.585 240.825 ;
      RECT 39.180 298.260 52.990 310.540 ;
      RECT 10.295 298.455 39.180 298.785 ;
      RECT 5.255 299.085 38.780 299.415 ;
      RECT 25.365 315.060 39.175 327.340 ;
      RECT 9.455 315.465 25.365 315.795 ;
      RECT 4.415 316.095 24.965 316.425 ;
    LAYER met4 ;
      RECT 44.095 86.235 53.625 95.765 ;
      RECT 41.435 86.775 44.095 87.105 ;
      RECT 40.930 148.935 65.660 173.665 ;
      RECT 38.370 149.775 40.930 150.105 ;
      RECT 41.030 175.835 50.560 185.365 ;
      RECT 38.370 176.235 41.030 176.565 ;
      RECT 28.615 187.435 38.145 196.965 ;
      RECT 25.955 188.205 28.615 188.535 ;
      RECT 28.515 198.935 35.245 205.665 ;
      RECT 25.955 199.545 28.515 199.875 ;
      RECT 20.875 215.835 30.405 225.365 ;
      RECT 18.215 216.555 20.875 216.885 ;
      RECT 41.085 298.635 52.615 310.165 ;
      RECT 38.425 299.085 41.085 299.415 ;
      RECT 27.270 315.435 38.800 326.965 ;
      RECT 24.610 316.095 27.270 316.425 ;
  END
END cccii_p

END LIBRARY
