# cccii_p, written by crocus.export.lef from the GDS of the cell
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cccii_p
  CLASS BLOCK ;
  FOREIGN cccii_p ;
  ORIGIN 0.000 0.000 ;
  SIZE 67.940 BY 349.200 ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 0.260 191.355 0.920 191.685 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 0.260 155.445 0.920 155.775 ;
    END
  END vss
  PIN y
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 0.260 234.195 0.920 234.525 ;
    END
  END y
  PIN x
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 0.260 231.045 0.920 231.375 ;
    END
  END x
  PIN z
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 0.260 234.825 0.920 235.155 ;
    END
  END z
  PIN ib
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 0.260 157.335 0.920 157.665 ;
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
      RECT 1.900 49.515 22.180 49.685 ;
      RECT 1.900 49.685 2.070 53.115 ;
      RECT 22.010 49.685 22.180 53.285 ;
      RECT 12.330 50.315 21.160 50.485 ;
      RECT 12.100 50.715 12.270 51.755 ;
      RECT 14.380 50.715 14.550 51.755 ;
      RECT 18.940 50.715 19.110 51.755 ;
      RECT 21.220 50.715 21.390 51.755 ;
      RECT 16.660 51.425 16.830 52.085 ;
      RECT 14.710 52.315 18.780 52.485 ;
      RECT 1.900 53.115 22.010 53.285 ;
      RECT 1.900 55.515 21.750 55.685 ;
      RECT 1.900 55.685 2.070 59.515 ;
      RECT 21.580 55.685 21.750 59.685 ;
      RECT 16.740 56.315 20.470 56.485 ;
      RECT 16.380 56.715 16.550 57.695 ;
      RECT 12.100 57.365 12.270 58.085 ;
      RECT 20.660 57.365 20.830 58.485 ;
      RECT 12.460 58.715 16.190 58.885 ;
      RECT 1.900 59.515 21.580 59.685 ;
      RECT 1.900 61.915 20.890 62.085 ;
      RECT 1.900 62.085 2.070 66.715 ;
      RECT 20.720 62.085 20.890 66.885 ;
      RECT 14.660 62.715 14.830 65.075 ;
      RECT 17.220 62.715 17.390 65.075 ;
      RECT 12.100 63.045 12.270 65.285 ;
      RECT 13.380 63.045 13.550 65.285 ;
      RECT 15.940 63.045 16.110 65.685 ;
      RECT 18.500 63.045 18.670 65.285 ;
      RECT 19.780 63.045 19.950 65.285 ;
      RECT 12.460 65.915 19.590 66.085 ;
      RECT 1.900 66.715 20.720 66.885 ;
      RECT 1.900 69.115 38.950 69.285 ;
      RECT 1.900 69.285 2.070 83.515 ;
      RECT 38.780 69.285 38.950 83.685 ;
      RECT 12.410 69.915 37.560 70.085 ;
      RECT 12.100 70.315 12.270 80.805 ;
      RECT 13.380 70.315 13.550 80.805 ;
      RECT 15.940 70.315 16.110 80.805 ;
      RECT 18.500 70.315 18.670 80.805 ;
      RECT 21.060 70.315 21.230 80.805 ;
      RECT 23.620 70.315 23.790 80.805 ;
      RECT 26.180 70.315 26.350 80.805 ;
      RECT 28.740 70.315 28.910 80.805 ;
      RECT 31.300 70.315 31.470 80.805 ;
      RECT 33.860 70.315 34.030 80.805 ;
      RECT 36.420 70.315 36.590 80.805 ;
      RECT 37.700 70.315 37.870 80.805 ;
      RECT 14.660 70.955 14.830 80.885 ;
      RECT 17.220 70.955 17.390 81.285 ;
      RECT 19.780 70.955 19.950 81.685 ;
      RECT 22.340 70.955 22.510 81.285 ;
      RECT 24.900 70.955 25.070 81.285 ;
      RECT 27.460 70.955 27.630 81.685 ;
      RECT 30.020 70.955 30.190 81.285 ;
      RECT 32.580 70.955 32.750 82.085 ;
      RECT 35.140 70.955 35.310 82.485 ;
      RECT 13.770 82.715 36.200 82.885 ;
      RECT 1.900 83.515 38.780 83.685 ;
      RECT 1.900 85.915 18.310 86.085 ;
      RECT 1.900 86.085 2.070 91.115 ;
      RECT 18.140 86.085 18.310 91.285 ;
      RECT 12.370 86.715 17.120 86.885 ;
      RECT 12.100 87.115 12.270 89.695 ;
      RECT 13.380 87.115 13.550 89.695 ;
      RECT 15.940 87.115 16.110 89.695 ;
      RECT 17.220 87.115 17.390 89.695 ;
      RECT 14.660 87.665 14.830 89.695 ;
      RECT 13.730 90.315 15.760 90.485 ;
      RECT 1.900 91.115 18.140 91.285 ;
      RECT 1.900 93.515 17.880 93.685 ;
      RECT 1.900 93.685 2.070 101.515 ;
      RECT 17.710 93.685 17.880 101.685 ;
      RECT 12.490 94.315 16.560 94.485 ;
      RECT 12.100 94.715 12.270 100.155 ;
      RECT 12.880 94.715 13.050 100.155 ;
      RECT 14.440 94.715 14.610 100.155 ;
      RECT 16.000 94.715 16.170 100.155 ;
      RECT 16.780 94.715 16.950 100.155 ;
      RECT 13.660 95.405 13.830 100.485 ;
      RECT 15.220 95.405 15.390 100.485 ;
      RECT 13.170 100.715 15.880 100.885 ;
      RECT 1.900 101.515 17.710 101.685 ;
      RECT 1.900 103.915 18.310 104.085 ;
      RECT 1.900 104.085 2.070 111.115 ;
      RECT 18.140 104.085 18.310 111.285 ;
      RECT 12.370 104.715 17.120 104.885 ;
      RECT 12.100 105.115 12.270 109.545 ;
      RECT 13.380 105.115 13.550 109.545 ;
      RECT 15.940 105.115 16.110 109.545 ;
      RECT 17.220 105.115 17.390 109.545 ;
      RECT 14.660 105.815 14.830 109.685 ;
      RECT 13.730 110.315 15.760 110.485 ;
      RECT 1.900 111.115 18.140 111.285 ;
      RECT 0.610 113.515 39.380 113.685 ;
      RECT 0.610 113.685 0.780 139.515 ;
      RECT 39.210 113.685 39.380 139.685 ;
      RECT 1.900 114.715 17.880 114.885 ;
      RECT 1.900 114.885 2.070 122.715 ;
      RECT 17.710 114.885 17.880 122.885 ;
      RECT 12.490 115.515 16.560 115.685 ;
      RECT 12.100 115.915 12.270 121.355 ;
      RECT 12.880 115.915 13.050 121.355 ;
      RECT 14.440 115.915 14.610 121.355 ;
      RECT 16.000 115.915 16.170 121.355 ;
      RECT 16.780 115.915 16.950 121.355 ;
      RECT 13.660 116.605 13.830 121.685 ;
      RECT 15.220 116.605 15.390 121.685 ;
      RECT 13.170 121.915 15.880 122.085 ;
      RECT 1.900 122.715 17.710 122.885 ;
      RECT 1.900 125.115 38.090 125.285 ;
      RECT 1.900 125.285 2.070 138.315 ;
      RECT 37.920 125.285 38.090 138.485 ;
      RECT 12.430 125.915 36.900 126.085 ;
      RECT 12.100 126.315 12.270 136.805 ;
      RECT 14.380 126.315 14.550 136.805 ;
      RECT 18.940 126.315 19.110 136.805 ;
      RECT 19.660 126.315 19.830 136.805 ;
      RECT 24.220 126.315 24.390 136.805 ;
      RECT 24.940 126.315 25.110 136.805 ;
      RECT 29.500 126.315 29.670 136.805 ;
      RECT 30.220 126.315 30.390 136.805 ;
      RECT 34.780 126.315 34.950 136.805 ;
      RECT 37.060 126.315 37.230 136.805 ;
      RECT 16.660 126.955 16.830 136.885 ;
      RECT 21.940 126.955 22.110 137.285 ;
      RECT 27.220 126.955 27.390 137.285 ;
      RECT 32.500 126.955 32.670 136.885 ;
      RECT 14.640 137.515 34.690 137.685 ;
      RECT 1.900 138.315 37.920 138.485 ;
      RECT 0.610 139.515 39.210 139.685 ;
      RECT 1.900 141.915 18.310 142.085 ;
      RECT 1.900 142.085 2.070 147.115 ;
      RECT 18.140 142.085 18.310 147.285 ;
      RECT 12.370 142.715 17.120 142.885 ;
      RECT 12.100 143.115 12.270 145.695 ;
      RECT 13.380 143.115 13.550 145.695 ;
      RECT 15.940 143.115 16.110 145.695 ;
      RECT 17.220 143.115 17.390 145.695 ;
      RECT 14.660 143.665 14.830 145.695 ;
      RECT 13.730 146.315 15.760 146.485 ;
      RECT 1.900 147.115 18.140 147.285 ;
      RECT 1.900 149.515 18.310 149.685 ;
      RECT 1.900 149.685 2.070 162.715 ;
      RECT 18.140 149.685 18.310 162.885 ;
      RECT 12.370 150.315 17.120 150.485 ;
      RECT 12.100 150.715 12.270 161.205 ;
      RECT 13.380 150.715 13.550 161.205 ;
      RECT 15.940 150.715 16.110 161.205 ;
      RECT 17.220 150.715 17.390 161.205 ;
      RECT 14.660 151.355 14.830 161.285 ;
      RECT 13.730 161.915 15.760 162.085 ;
      RECT 1.900 162.715 18.140 162.885 ;
      RECT 1.900 165.115 26.910 165.285 ;
      RECT 1.900 165.285 2.070 169.915 ;
      RECT 26.740 165.285 26.910 170.085 ;
      RECT 16.660 165.915 16.830 168.275 ;
      RECT 21.220 165.915 21.390 168.275 ;
      RECT 12.100 166.245 12.270 168.485 ;
      RECT 14.380 166.245 14.550 168.485 ;
      RECT 18.940 166.245 19.110 168.885 ;
      RECT 23.500 166.245 23.670 168.485 ;
      RECT 25.780 166.245 25.950 168.485 ;
      RECT 12.400 169.115 25.650 169.285 ;
      RECT 1.900 169.915 26.740 170.085 ;
      RECT 1.900 172.315 20.890 172.485 ;
      RECT 1.900 172.485 2.070 175.915 ;
      RECT 20.720 172.485 20.890 176.085 ;
      RECT 14.660 173.115 14.830 174.465 ;
      RECT 17.220 173.115 17.390 174.465 ;
      RECT 12.100 173.455 12.270 174.485 ;
      RECT 13.380 173.455 13.550 174.485 ;
      RECT 15.940 173.455 16.110 174.885 ;
      RECT 18.500 173.455 18.670 174.485 ;
      RECT 19.780 173.455 19.950 174.485 ;
      RECT 12.460 175.115 19.590 175.285 ;
      RECT 1.900 175.915 20.720 176.085 ;
      RECT 1.900 178.315 20.890 178.485 ;
      RECT 1.900 178.485 2.070 181.915 ;
      RECT 20.720 178.485 20.890 182.085 ;
      RECT 14.660 179.115 14.830 180.465 ;
      RECT 17.220 179.115 17.390 180.465 ;
      RECT 12.100 179.455 12.270 180.485 ;
      RECT 13.380 179.455 13.550 180.485 ;
      RECT 15.940 179.455 16.110 180.885 ;
      RECT 18.500 179.455 18.670 180.485 ;
      RECT 19.780 179.455 19.950 180.485 ;
      RECT 12.460 181.115 19.590 181.285 ;
      RECT 1.900 181.915 20.720 182.085 ;
      RECT 1.900 184.315 23.470 184.485 ;
      RECT 1.900 184.485 2.070 197.915 ;
      RECT 23.300 184.485 23.470 198.085 ;
      RECT 12.380 185.115 22.230 185.285 ;
      RECT 12.100 185.515 12.270 196.005 ;
      RECT 13.380 185.515 13.550 196.005 ;
      RECT 15.940 185.515 16.110 196.005 ;
      RECT 18.500 185.515 18.670 196.005 ;
      RECT 21.060 185.515 21.230 196.005 ;
      RECT 22.340 185.515 22.510 196.005 ;
      RECT 14.660 186.155 14.830 196.085 ;
      RECT 17.220 186.155 17.390 196.485 ;
      RECT 19.780 186.155 19.950 196.885 ;
      RECT 13.740 197.115 20.870 197.285 ;
      RECT 1.900 197.915 23.300 198.085 ;
      RECT 1.900 200.315 17.880 200.485 ;
      RECT 1.900 200.485 2.070 205.515 ;
      RECT 17.710 200.485 17.880 205.685 ;
      RECT 14.760 201.115 16.450 201.285 ;
      RECT 14.380 201.515 14.550 204.095 ;
      RECT 12.100 202.065 12.270 204.095 ;
      RECT 16.660 202.065 16.830 204.485 ;
      RECT 12.480 204.715 14.170 204.885 ;
      RECT 1.900 205.515 17.710 205.685 ;
      RECT 1.900 207.915 15.730 208.085 ;
      RECT 1.900 208.085 2.070 212.315 ;
      RECT 15.560 208.085 15.730 212.485 ;
      RECT 13.770 208.715 14.440 208.885 ;
      RECT 13.380 209.115 13.550 210.685 ;
      RECT 12.100 209.675 12.270 210.885 ;
      RECT 14.660 209.675 14.830 211.285 ;
      RECT 12.490 211.515 13.160 211.685 ;
      RECT 1.900 212.315 15.560 212.485 ;
      RECT 1.900 214.715 15.730 214.885 ;
      RECT 1.900 214.885 2.070 219.115 ;
      RECT 15.560 214.885 15.730 219.285 ;
      RECT 13.770 215.515 14.440 215.685 ;
      RECT 13.380 215.915 13.550 217.485 ;
      RECT 12.100 216.475 12.270 217.685 ;
      RECT 14.660 216.475 14.830 218.085 ;
      RECT 12.490 218.315 13.160 218.485 ;
      RECT 1.900 219.115 15.560 219.285 ;
      RECT 1.900 221.515 52.710 221.685 ;
      RECT 1.900 221.685 2.070 230.315 ;
      RECT 52.540 221.685 52.710 230.485 ;
      RECT 12.350 222.315 51.440 222.485 ;
      RECT 14.710 222.715 14.880 228.555 ;
      RECT 15.970 222.715 16.140 228.555 ;
      RECT 18.670 222.715 18.840 228.555 ;
      RECT 19.930 222.715 20.100 228.555 ;
      RECT 22.630 222.715 22.800 228.555 ;
      RECT 23.890 222.715 24.060 228.555 ;
      RECT 26.590 222.715 26.760 228.555 ;
      RECT 27.850 222.715 28.020 228.555 ;
      RECT 30.550 222.715 30.720 228.555 ;
      RECT 31.810 222.715 31.980 228.555 ;
      RECT 33.070 222.715 33.240 228.555 ;
      RECT 35.770 222.715 35.940 228.555 ;
      RECT 37.030 222.715 37.200 228.555 ;
      RECT 39.730 222.715 39.900 228.555 ;
      RECT 40.990 222.715 41.160 228.555 ;
      RECT 43.690 222.715 43.860 228.555 ;
      RECT 44.950 222.715 45.120 228.555 ;
      RECT 47.650 222.715 47.820 228.555 ;
      RECT 48.910 222.715 49.080 228.555 ;
      RECT 12.100 223.115 12.270 228.555 ;
      RECT 12.730 223.115 12.900 228.555 ;
      RECT 13.990 223.115 14.160 228.555 ;
      RECT 16.690 223.115 16.860 228.555 ;
      RECT 17.950 223.115 18.120 228.555 ;
      RECT 20.650 223.115 20.820 228.555 ;
      RECT 21.910 223.115 22.080 228.555 ;
      RECT 24.610 223.115 24.780 228.555 ;
      RECT 25.870 223.115 26.040 228.555 ;
      RECT 28.570 223.115 28.740 228.555 ;
      RECT 29.830 223.115 30.000 228.555 ;
      RECT 33.790 223.115 33.960 228.555 ;
      RECT 35.050 223.115 35.220 228.555 ;
      RECT 37.750 223.115 37.920 228.555 ;
      RECT 39.010 223.115 39.180 228.555 ;
      RECT 41.710 223.115 41.880 228.555 ;
      RECT 42.970 223.115 43.140 228.555 ;
      RECT 45.670 223.115 45.840 228.555 ;
      RECT 46.930 223.115 47.100 228.555 ;
      RECT 49.630 223.115 49.800 228.555 ;
      RECT 50.890 223.115 51.060 228.555 ;
      RECT 51.520 223.115 51.690 228.555 ;
      RECT 13.360 223.805 13.530 228.885 ;
      RECT 15.340 223.805 15.510 229.285 ;
      RECT 17.320 223.805 17.490 228.885 ;
      RECT 19.300 223.805 19.470 229.285 ;
      RECT 21.280 223.805 21.450 228.885 ;
      RECT 23.260 223.805 23.430 229.285 ;
      RECT 25.240 223.805 25.410 228.885 ;
      RECT 27.220 223.805 27.390 229.285 ;
      RECT 29.200 223.805 29.370 228.885 ;
      RECT 31.180 223.805 31.350 229.285 ;
      RECT 32.440 223.805 32.610 229.285 ;
      RECT 34.420 223.805 34.590 228.885 ;
      RECT 36.400 223.805 36.570 229.285 ;
      RECT 38.380 223.805 38.550 228.885 ;
      RECT 40.360 223.805 40.530 229.285 ;
      RECT 42.340 223.805 42.510 228.885 ;
      RECT 44.320 223.805 44.490 229.285 ;
      RECT 46.300 223.805 46.470 228.885 ;
      RECT 48.280 223.805 48.450 229.285 ;
      RECT 50.260 223.805 50.430 228.885 ;
      RECT 13.030 229.515 50.760 229.685 ;
      RECT 1.900 230.315 52.540 230.485 ;
      RECT 1.260 236.315 59.370 236.485 ;
      RECT 1.260 236.485 1.430 246.715 ;
      RECT 59.200 236.485 59.370 246.885 ;
      RECT 1.900 237.115 58.730 237.285 ;
      RECT 1.900 237.285 2.070 245.915 ;
      RECT 58.560 237.285 58.730 246.085 ;
      RECT 12.440 237.915 57.650 238.085 ;
      RECT 15.160 238.315 15.330 244.155 ;
      RECT 16.720 238.315 16.890 244.155 ;
      RECT 19.720 238.315 19.890 244.155 ;
      RECT 21.280 238.315 21.450 244.155 ;
      RECT 24.280 238.315 24.450 244.155 ;
      RECT 25.840 238.315 26.010 244.155 ;
      RECT 28.840 238.315 29.010 244.155 ;
      RECT 30.400 238.315 30.570 244.155 ;
      RECT 33.400 238.315 33.570 244.155 ;
      RECT 34.960 238.315 35.130 244.155 ;
      RECT 36.520 238.315 36.690 244.155 ;
      RECT 39.520 238.315 39.690 244.155 ;
      RECT 41.080 238.315 41.250 244.155 ;
      RECT 44.080 238.315 44.250 244.155 ;
      RECT 45.640 238.315 45.810 244.155 ;
      RECT 48.640 238.315 48.810 244.155 ;
      RECT 50.200 238.315 50.370 244.155 ;
      RECT 53.200 238.315 53.370 244.155 ;
      RECT 54.760 238.315 54.930 244.155 ;
      RECT 12.100 238.715 12.270 244.155 ;
      RECT 12.880 238.715 13.050 244.155 ;
      RECT 14.440 238.715 14.610 244.155 ;
      RECT 17.440 238.715 17.610 244.155 ;
      RECT 19.000 238.715 19.170 244.155 ;
      RECT 22.000 238.715 22.170 244.155 ;
      RECT 23.560 238.715 23.730 244.155 ;
      RECT 26.560 238.715 26.730 244.155 ;
      RECT 28.120 238.715 28.290 244.155 ;
      RECT 31.120 238.715 31.290 244.155 ;
      RECT 32.680 238.715 32.850 244.155 ;
      RECT 37.240 238.715 37.410 244.155 ;
      RECT 38.800 238.715 38.970 244.155 ;
      RECT 41.800 238.715 41.970 244.155 ;
      RECT 43.360 238.715 43.530 244.155 ;
      RECT 46.360 238.715 46.530 244.155 ;
      RECT 47.920 238.715 48.090 244.155 ;
      RECT 50.920 238.715 51.090 244.155 ;
      RECT 52.480 238.715 52.650 244.155 ;
      RECT 55.480 238.715 55.650 244.155 ;
      RECT 57.040 238.715 57.210 244.155 ;
      RECT 57.820 238.715 57.990 244.155 ;
      RECT 13.660 239.405 13.830 244.485 ;
      RECT 15.940 239.405 16.110 244.885 ;
      RECT 18.220 239.405 18.390 244.485 ;
      RECT 20.500 239.405 20.670 244.885 ;
      RECT 22.780 239.405 22.950 244.485 ;
      RECT 25.060 239.405 25.230 244.885 ;
      RECT 27.340 239.405 27.510 244.485 ;
      RECT 29.620 239.405 29.790 244.885 ;
      RECT 31.900 239.405 32.070 244.485 ;
      RECT 34.180 239.405 34.350 244.885 ;
      RECT 35.740 239.405 35.910 244.885 ;
      RECT 38.020 239.405 38.190 244.485 ;
      RECT 40.300 239.405 40.470 244.885 ;
      RECT 42.580 239.405 42.750 244.485 ;
      RECT 44.860 239.405 45.030 244.885 ;
      RECT 47.140 239.405 47.310 244.485 ;
      RECT 49.420 239.405 49.590 244.885 ;
      RECT 51.700 239.405 51.870 244.485 ;
      RECT 53.980 239.405 54.150 244.885 ;
      RECT 56.260 239.405 56.430 244.485 ;
      RECT 13.120 245.115 56.970 245.285 ;
      RECT 1.900 245.915 58.560 246.085 ;
      RECT 1.260 246.715 59.200 246.885 ;
      RECT 1.900 252.715 21.750 252.885 ;
      RECT 1.900 252.885 2.070 256.715 ;
      RECT 21.580 252.885 21.750 256.885 ;
      RECT 16.740 253.515 20.470 253.685 ;
      RECT 16.380 253.915 16.550 254.895 ;
      RECT 12.100 254.565 12.270 255.285 ;
      RECT 20.660 254.565 20.830 255.685 ;
      RECT 12.460 255.915 16.190 256.085 ;
      RECT 1.900 256.715 21.580 256.885 ;
      RECT 1.900 259.115 31.640 259.285 ;
      RECT 1.900 259.285 2.070 264.315 ;
      RECT 31.470 259.285 31.640 264.485 ;
      RECT 12.470 259.915 30.140 260.085 ;
      RECT 12.100 260.315 12.270 262.010 ;
      RECT 14.380 260.315 14.550 262.010 ;
      RECT 18.940 260.315 19.110 262.010 ;
      RECT 23.500 260.315 23.670 262.010 ;
      RECT 28.060 260.315 28.230 262.010 ;
      RECT 30.340 260.315 30.510 262.010 ;
      RECT 16.660 261.000 16.830 262.485 ;
      RECT 21.220 261.000 21.390 262.885 ;
      RECT 25.780 261.000 25.950 263.285 ;
      RECT 14.680 263.515 27.930 263.685 ;
      RECT 1.900 264.315 31.470 264.485 ;
      RECT 1.900 266.715 21.750 266.885 ;
      RECT 1.900 266.885 2.070 270.715 ;
      RECT 21.580 266.885 21.750 270.885 ;
      RECT 16.740 267.515 20.470 267.685 ;
      RECT 16.380 267.915 16.550 268.895 ;
      RECT 12.100 268.565 12.270 269.285 ;
      RECT 20.660 268.565 20.830 269.685 ;
      RECT 12.460 269.915 16.190 270.085 ;
      RECT 1.900 270.715 21.580 270.885 ;
      RECT 1.900 273.115 29.920 273.285 ;
      RECT 1.900 273.285 2.070 277.515 ;
      RECT 29.750 273.285 29.920 277.685 ;
      RECT 20.700 273.915 28.510 274.085 ;
      RECT 20.380 274.315 20.550 275.885 ;
      RECT 12.100 274.875 12.270 276.085 ;
      RECT 28.660 274.875 28.830 276.485 ;
      RECT 12.420 276.715 20.230 276.885 ;
      RECT 1.900 277.515 29.750 277.685 ;
      RECT 1.900 279.915 20.890 280.085 ;
      RECT 1.900 280.085 2.070 286.715 ;
      RECT 20.720 280.085 20.890 286.885 ;
      RECT 14.660 280.715 14.830 284.925 ;
      RECT 17.220 280.715 17.390 284.925 ;
      RECT 12.100 281.195 12.270 285.285 ;
      RECT 13.380 281.195 13.550 285.285 ;
      RECT 15.940 281.195 16.110 285.685 ;
      RECT 18.500 281.195 18.670 285.285 ;
      RECT 19.780 281.195 19.950 285.285 ;
      RECT 12.460 285.915 19.590 286.085 ;
      RECT 1.900 286.715 20.720 286.885 ;
      RECT 1.900 289.115 20.890 289.285 ;
      RECT 1.900 289.285 2.070 293.915 ;
      RECT 20.720 289.285 20.890 294.085 ;
      RECT 14.660 289.915 14.830 292.275 ;
      RECT 17.220 289.915 17.390 292.275 ;
      RECT 12.100 290.245 12.270 292.485 ;
      RECT 13.380 290.245 13.550 292.485 ;
      RECT 15.940 290.245 16.110 292.885 ;
      RECT 18.500 290.245 18.670 292.485 ;
      RECT 19.780 290.245 19.950 292.485 ;
      RECT 12.460 293.115 19.590 293.285 ;
      RECT 1.900 293.915 20.720 294.085 ;
      RECT 1.900 296.315 26.910 296.485 ;
      RECT 1.900 296.485 2.070 303.115 ;
      RECT 26.740 296.485 26.910 303.285 ;
      RECT 16.660 297.115 16.830 301.325 ;
      RECT 21.220 297.115 21.390 301.325 ;
      RECT 12.100 297.595 12.270 301.685 ;
      RECT 14.380 297.595 14.550 301.685 ;
      RECT 18.940 297.595 19.110 302.085 ;
      RECT 23.500 297.595 23.670 301.685 ;
      RECT 25.780 297.595 25.950 301.685 ;
      RECT 12.400 302.315 25.650 302.485 ;
      RECT 1.900 303.115 26.740 303.285 ;
      RECT 1.900 305.515 22.180 305.685 ;
      RECT 1.900 305.685 2.070 309.915 ;
      RECT 22.010 305.685 22.180 310.085 ;
      RECT 12.330 306.315 21.160 306.485 ;
      RECT 12.100 306.715 12.270 308.410 ;
      RECT 14.380 306.715 14.550 308.410 ;
      RECT 18.940 306.715 19.110 308.410 ;
      RECT 21.220 306.715 21.390 308.410 ;
      RECT 16.660 307.400 16.830 308.885 ;
      RECT 14.710 309.115 18.780 309.285 ;
      RECT 1.900 309.915 22.010 310.085 ;
      RECT 1.900 312.315 18.310 312.485 ;
      RECT 1.900 312.485 2.070 319.515 ;
      RECT 18.140 312.485 18.310 319.685 ;
      RECT 12.370 313.115 17.120 313.285 ;
      RECT 12.100 313.515 12.270 317.945 ;
      RECT 13.380 313.515 13.550 317.945 ;
      RECT 15.940 313.515 16.110 317.945 ;
      RECT 17.220 313.515 17.390 317.945 ;
      RECT 14.660 314.215 14.830 318.085 ;
      RECT 13.730 318.715 15.760 318.885 ;
      RECT 1.900 319.515 18.140 319.685 ;
      RECT 0.610 321.915 60.450 322.085 ;
      RECT 0.610 322.085 0.780 348.715 ;
      RECT 60.280 322.085 60.450 348.885 ;
      RECT 1.900 323.515 59.160 323.685 ;
      RECT 1.900 323.685 2.070 336.715 ;
      RECT 58.990 323.685 59.160 336.885 ;
      RECT 12.450 324.315 58.000 324.485 ;
      RECT 12.100 324.715 12.270 335.205 ;
      RECT 14.380 324.715 14.550 335.205 ;
      RECT 18.940 324.715 19.110 335.205 ;
      RECT 19.660 324.715 19.830 335.205 ;
      RECT 24.220 324.715 24.390 335.205 ;
      RECT 24.940 324.715 25.110 335.205 ;
      RECT 29.500 324.715 29.670 335.205 ;
      RECT 30.220 324.715 30.390 335.205 ;
      RECT 34.780 324.715 34.950 335.205 ;
      RECT 35.500 324.715 35.670 335.205 ;
      RECT 40.060 324.715 40.230 335.205 ;
      RECT 40.780 324.715 40.950 335.205 ;
      RECT 45.340 324.715 45.510 335.205 ;
      RECT 46.060 324.715 46.230 335.205 ;
      RECT 50.620 324.715 50.790 335.205 ;
      RECT 51.340 324.715 51.510 335.205 ;
      RECT 55.900 324.715 56.070 335.205 ;
      RECT 58.180 324.715 58.350 335.205 ;
      RECT 16.660 325.355 16.830 335.285 ;
      RECT 21.940 325.355 22.110 335.685 ;
      RECT 27.220 325.355 27.390 335.285 ;
      RECT 32.500 325.355 32.670 335.685 ;
      RECT 37.780 325.355 37.950 335.685 ;
      RECT 43.060 325.355 43.230 335.285 ;
      RECT 48.340 325.355 48.510 335.685 ;
      RECT 53.620 325.355 53.790 335.285 ;
      RECT 14.660 335.915 55.790 336.085 ;
      RECT 1.900 336.715 58.990 336.885 ;
      RECT 1.900 339.115 20.890 339.285 ;
      RECT 1.900 339.285 2.070 347.115 ;
      RECT 20.720 339.285 20.890 347.285 ;
      RECT 12.350 339.915 19.820 340.085 ;
      RECT 12.100 340.315 12.270 345.755 ;
      RECT 12.880 340.315 13.050 345.755 ;
      RECT 14.440 340.315 14.610 345.755 ;
      RECT 16.000 340.315 16.170 345.755 ;
      RECT 17.560 340.315 17.730 345.755 ;
      RECT 19.120 340.315 19.290 345.755 ;
      RECT 19.900 340.315 20.070 345.755 ;
      RECT 13.660 341.005 13.830 346.085 ;
      RECT 15.220 341.005 15.390 346.085 ;
      RECT 16.780 341.005 16.950 346.085 ;
      RECT 18.340 341.005 18.510 346.085 ;
      RECT 13.200 346.315 18.970 346.485 ;
      RECT 1.900 347.115 20.720 347.285 ;
      RECT 0.610 348.715 60.280 348.885 ;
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
      RECT 1.855 49.470 22.225 49.730 ;
      RECT 1.855 49.730 2.115 53.070 ;
      RECT 21.965 49.730 22.225 53.330 ;
      RECT 11.140 50.270 21.210 50.530 ;
      RECT 11.140 50.670 21.450 50.930 ;
      RECT 6.940 51.870 16.905 52.130 ;
      RECT 10.720 52.270 18.690 52.530 ;
      RECT 1.855 53.070 21.965 53.330 ;
      RECT 1.855 55.470 21.795 55.730 ;
      RECT 1.855 55.730 2.115 59.470 ;
      RECT 21.535 55.730 21.795 59.730 ;
      RECT 6.520 56.270 20.370 56.530 ;
      RECT 6.940 56.670 16.625 56.930 ;
      RECT 6.100 57.870 12.345 58.130 ;
      RECT 6.940 58.270 20.905 58.530 ;
      RECT 9.880 58.670 16.090 58.930 ;
      RECT 1.855 59.470 21.535 59.730 ;
      RECT 1.855 61.870 20.935 62.130 ;
      RECT 1.855 62.130 2.115 66.670 ;
      RECT 20.675 62.130 20.935 66.930 ;
      RECT 8.200 62.670 17.450 62.930 ;
      RECT 6.100 65.070 20.010 65.330 ;
      RECT 6.940 65.470 16.185 65.730 ;
      RECT 6.100 65.870 19.590 66.130 ;
      RECT 1.855 66.670 20.675 66.930 ;
      RECT 1.855 69.070 38.995 69.330 ;
      RECT 1.855 69.330 2.115 83.470 ;
      RECT 38.735 69.330 38.995 83.730 ;
      RECT 8.200 69.870 37.550 70.130 ;
      RECT 8.200 70.270 37.930 70.530 ;
      RECT 6.100 80.670 14.905 80.930 ;
      RECT 6.520 81.070 30.250 81.330 ;
      RECT 9.880 81.470 27.690 81.730 ;
      RECT 8.620 81.870 32.825 82.130 ;
      RECT 7.780 82.270 35.385 82.530 ;
      RECT 6.940 82.670 36.110 82.930 ;
      RECT 1.855 83.470 38.735 83.730 ;
      RECT 1.855 85.870 18.355 86.130 ;
      RECT 1.855 86.130 2.115 91.070 ;
      RECT 18.095 86.130 18.355 91.330 ;
      RECT 8.200 86.670 17.050 86.930 ;
      RECT 8.200 87.070 17.450 87.330 ;
      RECT 9.460 89.470 14.905 89.730 ;
      RECT 9.460 90.270 15.790 90.530 ;
      RECT 1.855 91.070 18.095 91.330 ;
      RECT 1.855 93.470 17.925 93.730 ;
      RECT 1.855 93.730 2.115 101.470 ;
      RECT 17.665 93.730 17.925 101.730 ;
      RECT 6.100 94.270 16.470 94.530 ;
      RECT 6.100 94.670 17.010 94.930 ;
      RECT 11.140 100.270 15.450 100.530 ;
      RECT 9.460 100.670 15.930 100.930 ;
      RECT 1.855 101.470 17.665 101.730 ;
      RECT 1.855 103.870 18.355 104.130 ;
      RECT 1.855 104.130 2.115 111.070 ;
      RECT 18.095 104.130 18.355 111.330 ;
      RECT 9.880 104.670 17.050 104.930 ;
      RECT 9.880 105.070 17.450 105.330 ;
      RECT 7.360 109.470 14.905 109.730 ;
      RECT 7.780 110.270 15.790 110.530 ;
      RECT 1.855 111.070 18.095 111.330 ;
      RECT 0.565 113.470 39.425 113.730 ;
      RECT 0.565 113.730 0.825 139.470 ;
      RECT 39.165 113.730 39.425 139.730 ;
      RECT 1.855 114.670 17.925 114.930 ;
      RECT 1.855 114.930 2.115 122.670 ;
      RECT 17.665 114.930 17.925 122.930 ;
      RECT 9.460 115.470 16.470 115.730 ;
      RECT 9.460 115.870 17.010 116.130 ;
      RECT 8.620 121.470 15.450 121.730 ;
      RECT 7.780 121.870 15.930 122.130 ;
      RECT 1.855 122.670 17.665 122.930 ;
      RECT 1.855 125.070 38.135 125.330 ;
      RECT 1.855 125.330 2.115 138.270 ;
      RECT 37.875 125.330 38.135 138.530 ;
      RECT 11.140 125.870 36.870 126.130 ;
      RECT 11.140 126.270 37.290 126.530 ;
      RECT 5.680 136.670 32.730 136.930 ;
      RECT 9.460 137.070 27.450 137.330 ;
      RECT 7.360 137.470 34.710 137.730 ;
      RECT 1.855 138.270 37.875 138.530 ;
      RECT 0.565 139.470 39.165 139.730 ;
      RECT 1.855 141.870 18.355 142.130 ;
      RECT 1.855 142.130 2.115 147.070 ;
      RECT 18.095 142.130 18.355 147.330 ;
      RECT 11.140 142.670 17.050 142.930 ;
      RECT 11.140 143.070 17.450 143.330 ;
      RECT 7.780 145.470 14.905 145.730 ;
      RECT 5.260 146.270 15.790 146.530 ;
      RECT 1.855 147.070 18.095 147.330 ;
      RECT 1.855 149.470 18.355 149.730 ;
      RECT 1.855 149.730 2.115 162.670 ;
      RECT 18.095 149.730 18.355 162.930 ;
      RECT 8.200 150.270 17.050 150.530 ;
      RECT 8.200 150.670 17.450 150.930 ;
      RECT 7.780 161.070 14.905 161.330 ;
      RECT 6.940 161.870 15.790 162.130 ;
      RECT 1.855 162.670 18.095 162.930 ;
      RECT 1.855 165.070 26.955 165.330 ;
      RECT 1.855 165.330 2.115 169.870 ;
      RECT 26.695 165.330 26.955 170.130 ;
      RECT 11.140 165.870 21.450 166.130 ;
      RECT 7.780 168.270 26.010 168.530 ;
      RECT 5.260 168.670 19.185 168.930 ;
      RECT 7.780 169.070 25.650 169.330 ;
      RECT 1.855 169.870 26.695 170.130 ;
      RECT 1.855 172.270 20.935 172.530 ;
      RECT 1.855 172.530 2.115 175.870 ;
      RECT 20.675 172.530 20.935 176.130 ;
      RECT 11.140 173.070 17.450 173.330 ;
      RECT 4.840 174.270 20.010 174.530 ;
      RECT 7.360 174.670 16.185 174.930 ;
      RECT 4.840 175.070 19.590 175.330 ;
      RECT 1.855 175.870 20.675 176.130 ;
      RECT 1.855 178.270 20.935 178.530 ;
      RECT 1.855 178.530 2.115 181.870 ;
      RECT 20.675 178.530 20.935 182.130 ;
      RECT 11.140 179.070 17.450 179.330 ;
      RECT 4.420 180.270 20.010 180.530 ;
      RECT 4.000 180.670 16.185 180.930 ;
      RECT 4.420 181.070 19.590 181.330 ;
      RECT 1.855 181.870 20.675 182.130 ;
      RECT 1.855 184.270 23.515 184.530 ;
      RECT 1.855 184.530 2.115 197.870 ;
      RECT 23.255 184.530 23.515 198.130 ;
      RECT 8.200 185.070 22.130 185.330 ;
      RECT 8.200 185.470 22.570 185.730 ;
      RECT 3.580 195.870 14.905 196.130 ;
      RECT 3.160 196.270 17.465 196.530 ;
      RECT 2.740 196.670 20.025 196.930 ;
      RECT 6.940 197.070 20.870 197.330 ;
      RECT 1.855 197.870 23.255 198.130 ;
      RECT 1.855 200.270 17.925 200.530 ;
      RECT 1.855 200.530 2.115 205.470 ;
      RECT 17.665 200.530 17.925 205.730 ;
      RECT 5.680 201.070 16.470 201.330 ;
      RECT 3.580 201.470 14.625 201.730 ;
      RECT 7.780 203.870 12.345 204.130 ;
      RECT 5.260 204.270 16.905 204.530 ;
      RECT 9.460 204.670 14.190 204.930 ;
      RECT 1.855 205.470 17.665 205.730 ;
      RECT 1.855 207.870 15.775 208.130 ;
      RECT 1.855 208.130 2.115 212.270 ;
      RECT 15.515 208.130 15.775 212.530 ;
      RECT 10.300 208.670 14.430 208.930 ;
      RECT 3.160 209.070 13.625 209.330 ;
      RECT 4.840 210.670 12.345 210.930 ;
      RECT 7.360 211.070 14.905 211.330 ;
      RECT 5.680 211.470 13.150 211.730 ;
      RECT 1.855 212.270 15.515 212.530 ;
      RECT 1.855 214.670 15.775 214.930 ;
      RECT 1.855 214.930 2.115 219.070 ;
      RECT 15.515 214.930 15.775 219.330 ;
      RECT 9.040 215.470 14.430 215.730 ;
      RECT 2.740 215.870 13.625 216.130 ;
      RECT 4.420 217.470 12.345 217.730 ;
      RECT 4.000 217.870 14.905 218.130 ;
      RECT 10.300 218.270 13.150 218.530 ;
      RECT 1.855 219.070 15.515 219.330 ;
      RECT 1.855 221.470 52.755 221.730 ;
      RECT 1.855 221.730 2.115 230.270 ;
      RECT 52.495 221.730 52.755 230.530 ;
      RECT 7.780 222.270 51.480 222.530 ;
      RECT 4.840 222.670 49.140 222.930 ;
      RECT 7.780 223.070 51.750 223.330 ;
      RECT 10.300 228.670 50.490 228.930 ;
      RECT 5.680 229.070 48.510 229.330 ;
      RECT 4.000 229.470 50.760 229.730 ;
      RECT 1.855 230.270 52.495 230.530 ;
      RECT 1.215 236.270 59.415 236.530 ;
      RECT 1.215 236.530 1.475 246.670 ;
      RECT 59.155 236.530 59.415 246.930 ;
      RECT 1.855 237.070 58.775 237.330 ;
      RECT 1.855 237.330 2.115 245.870 ;
      RECT 58.515 237.330 58.775 246.130 ;
      RECT 7.780 237.870 57.690 238.130 ;
      RECT 4.840 238.270 54.990 238.530 ;
      RECT 7.780 238.670 58.050 238.930 ;
      RECT 6.520 244.270 56.490 244.530 ;
      RECT 10.300 244.670 54.210 244.930 ;
      RECT 9.460 245.070 56.970 245.330 ;
      RECT 1.855 245.870 58.515 246.130 ;
      RECT 1.215 246.670 59.155 246.930 ;
      RECT 1.855 252.670 21.795 252.930 ;
      RECT 1.855 252.930 2.115 256.670 ;
      RECT 21.535 252.930 21.795 256.930 ;
      RECT 6.100 253.470 20.370 253.730 ;
      RECT 7.780 253.870 16.625 254.130 ;
      RECT 5.680 255.070 12.345 255.330 ;
      RECT 9.460 255.470 20.905 255.730 ;
      RECT 6.520 255.870 16.090 256.130 ;
      RECT 1.855 256.670 21.535 256.930 ;
      RECT 1.855 259.070 31.685 259.330 ;
      RECT 1.855 259.330 2.115 264.270 ;
      RECT 31.425 259.330 31.685 264.530 ;
      RECT 11.140 259.870 30.090 260.130 ;
      RECT 11.140 260.270 30.570 260.530 ;
      RECT 7.780 262.270 16.905 262.530 ;
      RECT 7.360 262.670 21.465 262.930 ;
      RECT 4.840 263.070 26.025 263.330 ;
      RECT 10.720 263.470 27.930 263.730 ;
      RECT 1.855 264.270 31.425 264.530 ;
      RECT 1.855 266.670 21.795 266.930 ;
      RECT 1.855 266.930 2.115 270.670 ;
      RECT 21.535 266.930 21.795 270.930 ;
      RECT 6.520 267.470 20.370 267.730 ;
      RECT 7.360 267.870 16.625 268.130 ;
      RECT 7.780 269.070 12.345 269.330 ;
      RECT 6.940 269.470 20.905 269.730 ;
      RECT 10.300 269.870 16.090 270.130 ;
      RECT 1.855 270.670 21.535 270.930 ;
      RECT 1.855 273.070 29.965 273.330 ;
      RECT 1.855 273.330 2.115 277.470 ;
      RECT 29.705 273.330 29.965 277.730 ;
      RECT 10.300 273.870 28.530 274.130 ;
      RECT 4.840 274.270 20.625 274.530 ;
      RECT 4.840 275.870 12.345 276.130 ;
      RECT 4.000 276.270 28.905 276.530 ;
      RECT 3.160 276.670 20.250 276.930 ;
      RECT 1.855 277.470 29.705 277.730 ;
      RECT 1.855 279.870 20.935 280.130 ;
      RECT 1.855 280.130 2.115 286.670 ;
      RECT 20.675 280.130 20.935 286.930 ;
      RECT 8.200 280.670 17.450 280.930 ;
      RECT 5.680 285.070 20.010 285.330 ;
      RECT 9.460 285.470 16.185 285.730 ;
      RECT 5.680 285.870 19.590 286.130 ;
      RECT 1.855 286.670 20.675 286.930 ;
      RECT 1.855 289.070 20.935 289.330 ;
      RECT 1.855 289.330 2.115 293.870 ;
      RECT 20.675 289.330 20.935 294.130 ;
      RECT 8.200 289.870 17.450 290.130 ;
      RECT 7.780 292.270 20.010 292.530 ;
      RECT 6.940 292.670 16.185 292.930 ;
      RECT 7.780 293.070 19.590 293.330 ;
      RECT 1.855 293.870 20.675 294.130 ;
      RECT 1.855 296.270 26.955 296.530 ;
      RECT 1.855 296.530 2.115 303.070 ;
      RECT 26.695 296.530 26.955 303.330 ;
      RECT 8.200 297.070 21.450 297.330 ;
      RECT 4.840 301.470 26.010 301.730 ;
      RECT 4.000 301.870 19.185 302.130 ;
      RECT 4.840 302.270 25.650 302.530 ;
      RECT 1.855 303.070 26.695 303.330 ;
      RECT 1.855 305.470 22.225 305.730 ;
      RECT 1.855 305.730 2.115 309.870 ;
      RECT 21.965 305.730 22.225 310.130 ;
      RECT 11.140 306.270 21.210 306.530 ;
      RECT 11.140 306.670 21.450 306.930 ;
      RECT 9.460 308.670 16.905 308.930 ;
      RECT 10.720 309.070 18.690 309.330 ;
      RECT 1.855 309.870 21.965 310.130 ;
      RECT 1.855 312.270 18.355 312.530 ;
      RECT 1.855 312.530 2.115 319.470 ;
      RECT 18.095 312.530 18.355 319.730 ;
      RECT 8.200 313.070 17.050 313.330 ;
      RECT 8.200 313.470 17.450 313.730 ;
      RECT 9.460 317.870 14.905 318.130 ;
      RECT 4.000 318.670 15.790 318.930 ;
      RECT 1.855 319.470 18.095 319.730 ;
      RECT 0.565 321.870 60.495 322.130 ;
      RECT 0.565 322.130 0.825 348.670 ;
      RECT 60.235 322.130 60.495 348.930 ;
      RECT 1.855 323.470 59.205 323.730 ;
      RECT 1.855 323.730 2.115 336.670 ;
      RECT 58.945 323.730 59.205 336.930 ;
      RECT 8.200 324.270 58.050 324.530 ;
      RECT 8.200 324.670 58.410 324.930 ;
      RECT 10.300 335.070 53.850 335.330 ;
      RECT 3.160 335.470 48.570 335.730 ;
      RECT 6.940 335.870 55.710 336.130 ;
      RECT 1.855 336.670 58.945 336.930 ;
      RECT 1.855 339.070 20.935 339.330 ;
      RECT 1.855 339.330 2.115 347.070 ;
      RECT 20.675 339.330 20.935 347.330 ;
      RECT 3.160 339.870 19.830 340.130 ;
      RECT 3.160 340.270 20.130 340.530 ;
      RECT 8.620 345.870 18.570 346.130 ;
      RECT 9.460 346.270 18.930 346.530 ;
      RECT 1.855 347.070 20.675 347.330 ;
      RECT 0.565 348.670 60.235 348.930 ;
    LAYER met2 ;
      RECT 11.160 0.215 11.440 310.185 ;
      RECT 10.740 4.615 11.020 309.385 ;
      RECT 10.320 5.015 10.600 228.985 ;
      RECT 9.900 5.415 10.180 17.785 ;
      RECT 9.480 12.215 9.760 100.985 ;
      RECT 9.060 12.615 9.340 215.785 ;
      RECT 9.900 23.015 10.180 105.385 ;
      RECT 8.640 23.415 8.920 82.185 ;
      RECT 8.220 33.415 8.500 348.985 ;
      RECT 7.800 45.415 8.080 110.585 ;
      RECT 7.380 45.815 7.660 109.785 ;
      RECT 6.960 51.815 7.240 56.985 ;
      RECT 6.540 56.215 6.820 267.785 ;
      RECT 6.120 57.815 6.400 66.185 ;
      RECT 6.960 58.215 7.240 197.385 ;
      RECT 6.120 80.615 6.400 253.785 ;
      RECT 9.480 115.415 9.760 204.985 ;
      RECT 8.640 121.415 8.920 346.185 ;
      RECT 7.800 121.815 8.080 161.385 ;
      RECT 5.700 136.615 5.980 229.385 ;
      RECT 7.380 137.415 7.660 211.385 ;
      RECT 5.280 146.215 5.560 204.585 ;
      RECT 7.800 168.215 8.080 204.185 ;
      RECT 4.860 174.215 5.140 210.985 ;
      RECT 4.440 180.215 4.720 217.785 ;
      RECT 4.020 180.615 4.300 229.785 ;
      RECT 3.600 195.815 3.880 201.785 ;
      RECT 3.180 196.215 3.460 209.385 ;
      RECT 2.760 196.615 3.040 216.185 ;
      RECT 9.480 213.385 9.760 285.785 ;
      RECT 7.800 221.415 8.080 246.185 ;
      RECT 4.860 222.615 5.140 238.585 ;
      RECT 10.320 244.615 10.600 335.385 ;
      RECT 7.800 253.815 8.080 262.585 ;
      RECT 5.700 255.015 5.980 286.185 ;
      RECT 7.380 262.615 7.660 268.185 ;
      RECT 4.860 263.015 5.140 274.585 ;
      RECT 7.800 269.015 8.080 293.385 ;
      RECT 6.960 269.415 7.240 336.185 ;
      RECT 4.860 275.815 5.140 302.585 ;
      RECT 4.020 276.215 4.300 318.985 ;
      RECT 3.180 276.615 3.460 340.585 ;
      RECT 9.480 307.255 9.760 346.585 ;
    LAYER met3 ;
      RECT 21.550 91.060 33.360 101.340 ;
      RECT 6.935 91.185 21.550 91.515 ;
      RECT 9.875 91.815 21.150 92.145 ;
      RECT 30.095 153.460 41.905 163.740 ;
      RECT 7.775 153.555 30.095 153.885 ;
      RECT 5.255 154.185 29.695 154.515 ;
      RECT 0.920 155.445 11.465 155.775 ;
      RECT 0.920 157.335 11.045 157.665 ;
      RECT 30.095 165.060 56.905 190.340 ;
      RECT 8.195 165.525 30.095 165.855 ;
      RECT 6.935 166.155 29.695 166.485 ;
      RECT 0.920 191.355 8.525 191.685 ;
      RECT 26.710 191.860 38.520 202.140 ;
      RECT 10.295 191.985 26.710 192.315 ;
      RECT 3.995 192.615 26.310 192.945 ;
      RECT 21.120 203.460 29.930 210.740 ;
      RECT 5.675 203.955 21.120 204.285 ;
      RECT 7.355 204.585 20.720 204.915 ;
      RECT 55.950 212.260 67.760 222.540 ;
      RECT 6.515 212.775 55.950 213.105 ;
      RECT 9.455 213.405 55.550 213.735 ;
      RECT 0.920 231.045 5.165 231.375 ;
      RECT 0.920 234.195 8.105 234.525 ;
      RECT 0.920 234.825 8.945 235.155 ;
      RECT 30.150 290.260 43.960 302.540 ;
      RECT 10.295 290.265 30.150 290.595 ;
      RECT 6.935 290.895 29.750 291.225 ;
      RECT 25.365 306.660 39.175 318.940 ;
      RECT 9.455 307.275 25.365 307.605 ;
      RECT 3.995 307.905 24.965 308.235 ;
    LAYER met4 ;
      RECT 23.455 91.435 32.985 100.965 ;
      RECT 20.795 91.815 23.455 92.145 ;
      RECT 32.000 153.835 41.530 163.365 ;
      RECT 29.340 154.185 32.000 154.515 ;
      RECT 31.900 165.335 56.630 190.065 ;
      RECT 29.340 166.155 31.900 166.485 ;
      RECT 28.615 192.235 38.145 201.765 ;
      RECT 25.955 192.615 28.615 192.945 ;
      RECT 22.925 203.735 29.655 210.465 ;
      RECT 20.365 204.585 22.925 204.915 ;
      RECT 57.855 212.635 67.385 222.165 ;
      RECT 55.195 213.405 57.855 213.735 ;
      RECT 32.055 290.635 43.585 302.165 ;
      RECT 29.395 290.895 32.055 291.225 ;
      RECT 27.270 307.035 38.800 318.565 ;
      RECT 24.610 307.905 27.270 308.235 ;
  END
END cccii_p

END LIBRARY
