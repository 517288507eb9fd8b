Gate coil sweep
===============

Written by ``make coil-sweep`` (scripts/coil_sweep.py); do not edit by hand.

Each point is one half of the differential amplifier on the schematic cells, with
the drawn gate coil's differential-mode model (layout/bielna_gate_coil.py) between
the pad and R_g and the 10 pF DC block alone on the board. M1 has 220 fingers of
0.25 um at 2.75 mA, mirrored from 50 uA by four fingers, and its width is swept.
For every point the source coil and a MIM capacitor from gate to source (Cex) are
taken from a grid at tt_027C_1v80 as the pair with the least NF that holds S11 at
-12 dB or below at 915 MHz, and the same circuit is then run at ss_085C_1v62_rhigh
(ss, 85 C, 1.62 V, res and cap high). Centred says whether S11 reached -12 dB. NF is referred
to 50 ohm at 290 K, and gain is from the available source voltage to the mixer node.
Every coil has an outer size of 568 um. A coil is named by its turns, track width
and spacing, met5 alone or met4 strapped beneath, and its shield. L, Q and C are the model's figures per side at typical,
C being the whole capacitance of one side to VSS and to the other half.

Table 1 lists the 1152 points that ran, by NF at the hot res-high corner.

.. table:: Table 1. Coil geometry, centring and noise figure

   =======================================  ======  ====  ======  =========  =======  ========  ==========  ============  ===========  =============  ============  =======
   Coil                                     L (nH)  Q     C (pF)  M1 W (um)  Ls (nH)  Cex (pF)  NF tt (dB)  Gain tt (dB)  NF hot (dB)  Gain hot (dB)  S11 hot (dB)  Centred
   =======================================  ======  ====  ======  =========  =======  ========  ==========  ============  ===========  =============  ============  =======
   9 x 10 / 6 um, met4 strap, shield poly   23.2    10.3  1.87    509        2.38     0.00      2.30        25.1          3.29         23.7           -12.8         yes
   9 x 12 / 6 um, met4 strap, shield none   20.5    11.0  1.89    678        1.12     0.00      2.39        26.7          3.31         25.1           -13.0         yes
   10 x 12 / 6 um, met4 strap, shield none  22.3    11.3  2.03    509        1.75     0.00      2.41        26.2          3.32         24.7           -11.6         yes
   8 x 12 / 6 um, met4 strap, shield none   18.4    10.8  1.73    678        1.62     0.00      2.40        25.7          3.33         24.3           -11.6         yes
   9 x 10 / 6 um, met4 strap, shield none   23.2    10.3  1.80    509        1.12     0.00      2.39        27.4          3.33         25.7           -12.4         yes
   9 x 12 / 6 um, met4 strap, shield poly   20.5    11.0  1.97    678        2.25     0.00      2.37        24.6          3.36         23.2           -12.8         yes
   8 x 10 / 6 um, met4 strap, shield none   20.5    10.0  1.64    678        1.00     0.00      2.40        27.0          3.36         25.3           -13.6         yes
   8 x 10 / 6 um, met4 strap, shield poly   20.5    10.0  1.71    678        1.62     0.00      2.35        25.6          3.36         24.0           -13.2         yes
   8 x 10 / 3 um, met4 strap, shield none   23.8    11.1  2.31    509        2.00     0.00      2.41        25.6          3.36         24.2           -12.3         yes
   10 x 10 / 6 um, met4 strap, shield none  25.7    10.6  1.94    509        1.00     0.00      2.42        27.5          3.37         25.9           -14.3         yes
   10 x 12 / 6 um, met4 strap, shield none  22.3    11.3  2.03    678        1.25     0.00      2.45        26.3          3.38         24.8           -14.4         yes
   9 x 12 / 6 um, met4 strap, shield none   20.5    11.0  1.89    509        1.50     0.20      2.43        26.1          3.38         24.5           -12.4         yes
   9 x 12 / 3 um, met4 strap, shield none   24.2    12.4  2.63    509        2.12     0.00      2.45        25.3          3.38         23.9           -12.9         yes
   8 x 8 / 6 um, met4 strap, shield poly    23.0    8.8   1.60    509        1.62     0.00      2.35        26.2          3.38         24.6           -13.2         yes
   8 x 12 / 3 um, met4 strap, shield none   21.3    11.9  2.39    678        1.62     0.00      2.45        25.5          3.39         24.1           -13.2         yes
   10 x 10 / 6 um, met4 strap, shield poly  25.7    10.6  2.02    509        2.62     0.00      2.39        24.7          3.40         23.2           -13.6         yes
   8 x 12 / 3 um, met4 strap, shield none   21.3    11.9  2.39    509        2.00     0.15      2.45        25.2          3.41         23.7           -12.6         yes
   9 x 15 / 6 um, met4 strap, shield none   16.9    11.5  2.03    848        1.50     0.00      2.48        25.3          3.42         23.8           -12.1         yes
   8 x 10 / 6 um, met4 strap, shield none   20.5    10.0  1.64    509        1.62     0.15      2.45        26.0          3.42         24.4           -11.9         yes
   9 x 15 / 3 um, met4 strap, shield none   20.1    12.8  2.73    678        2.12     0.00      2.50        24.7          3.42         23.3           -12.2         yes
   9 x 10 / 9 um, met4 strap, shield poly   19.7    9.1   1.57    678        1.62     0.00      2.40        25.6          3.43         24.0           -12.9         yes
   7 x 12 / 6 um, met4 strap, shield none   15.9    10.3  1.56    848        1.75     0.00      2.47        24.9          3.43         23.4           -11.3         yes
   8 x 12 / 6 um, met4 strap, shield none   18.4    10.8  1.73    848        1.25     0.00      2.47        25.7          3.43         24.2           -13.5         yes
   7 x 10 / 3 um, met4 strap, shield none   20.0    10.4  2.05    678        1.62     0.00      2.46        25.6          3.43         24.1           -12.6         yes
   10 x 15 / 6 um, met4 strap, shield none  18.0    11.5  2.17    678        1.88     0.10      2.50        25.0          3.44         23.6           -11.9         yes
   10 x 12 / 9 um, met4 strap, shield none  18.4    9.8   1.71    678        1.50     0.00      2.49        25.9          3.44         24.4           -11.3         yes
   8 x 10 / 6 um, met4 strap, shield poly   20.5    10.0  1.71    509        2.38     0.20      2.40        24.6          3.45         23.1           -12.8         yes
   10 x 15 / 6 um, met4 strap, shield none  18.0    11.5  2.17    848        1.38     0.00      2.51        25.4          3.45         24.0           -12.6         yes
   9 x 10 / 6 um, met4 strap, shield none   23.2    10.3  1.80    678        1.12     0.00      2.48        26.5          3.45         25.0           -14.9         yes
   9 x 10 / 9 um, met4 strap, shield none   19.7    9.1   1.50    678        1.00     0.00      2.47        27.0          3.45         25.3           -12.9         yes
   10 x 12 / 6 um, met4 strap, shield poly  22.3    11.3  2.12    678        2.38     0.00      2.45        24.3          3.46         22.9           -13.1         yes
   7 x 10 / 6 um, met4 strap, shield none   17.6    9.4   1.47    848        1.12     0.00      2.47        26.0          3.46         24.4           -13.1         yes
   7 x 10 / 6 um, met4 strap, shield none   17.6    9.4   1.47    678        1.75     0.10      2.48        25.3          3.46         23.8           -11.4         yes
   9 x 8 / 9 um, met4 strap, shield poly    22.3    8.1   1.46    509        1.75     0.00      2.41        26.0          3.47         24.4           -12.6         yes
   8 x 12 / 9 um, met4 strap, shield none   15.9    9.7   1.48    848        1.38     0.00      2.50        25.5          3.47         24.0           -11.6         yes
   9 x 12 / 9 um, met4 strap, shield none   17.3    9.8   1.60    848        1.12     0.00      2.50        26.0          3.47         24.4           -13.0         yes
   8 x 10 / 3 um, met4 strap, shield none   23.8    11.1  2.31    678        1.62     0.00      2.50        25.5          3.47         24.0           -14.1         yes
   8 x 15 / 6 um, met4 strap, shield none   15.5    11.4  1.88    848        2.00     0.05      2.52        24.3          3.47         22.9           -11.5         yes
   8 x 8 / 6 um, met4 strap, shield none    23.0    8.8   1.55    509        1.00     0.00      2.47        27.6          3.47         25.8           -12.2         yes
   10 x 10 / 9 um, met4 strap, shield poly  21.2    9.2   1.68    678        1.62     0.00      2.43        25.5          3.47         23.9           -14.2         yes
   9 x 15 / 6 um, met4 strap, shield none   16.9    11.5  2.03    678        2.00     0.20      2.52        24.6          3.48         23.2           -11.7         yes
   7 x 12 / 3 um, met4 strap, shield none   18.1    11.2  2.12    848        1.62     0.00      2.51        24.9          3.48         23.5           -12.5         yes
   10 x 10 / 9 um, met4 strap, shield none  21.2    9.2   1.61    678        0.88     0.00      2.50        27.2          3.48         25.5           -14.9         yes
   9 x 12 / 9 um, met4 strap, shield none   17.3    9.8   1.60    678        1.75     0.10      2.51        25.2          3.48         23.8           -11.3         yes
   10 x 8 / 9 um, met4 strap, shield poly   24.4    8.3   1.58    509        1.38     0.00      2.41        26.5          3.48         24.8           -14.7         yes
   10 x 10 / 9 um, met4 strap, shield poly  21.2    9.2   1.68    509        2.00     0.15      2.42        25.2          3.48         23.6           -13.0         yes
   10 x 10 / 6 um, met4 strap, shield none  25.7    10.6  1.94    339        1.62     0.15      2.51        26.3          3.49         24.7           -12.7         yes
   8 x 10 / 9 um, met4 strap, shield none   17.7    8.9   1.39    678        1.38     0.05      2.50        26.0          3.49         24.5           -11.4         yes
   9 x 8 / 6 um, met4 strap, shield poly    26.3    9.2   1.76    509        1.88     0.00      2.43        25.6          3.49         24.1           -14.5         yes
   9 x 10 / 6 um, met4 strap, shield poly   23.2    10.3  1.87    678        2.00     0.00      2.47        24.8          3.50         23.3           -13.8         yes
   8 x 12 / 6 um, met4 strap, shield none   18.4    10.8  1.73    509        1.88     0.35      2.51        25.0          3.50         23.5           -12.5         yes
   7 x 12 / 3 um, met4 strap, shield none   18.1    11.2  2.12    678        2.12     0.15      2.52        24.4          3.50         23.0           -12.0         yes
   8 x 12 / 6 um, met4 strap, shield poly   18.4    10.8  1.81    678        2.50     0.15      2.48        23.9          3.51         22.5           -12.5         yes
   7 x 10 / 6 um, met4 strap, shield poly   17.6    9.4   1.52    848        1.62     0.00      2.47        24.9          3.51         23.4           -12.7         yes
   7 x 8 / 6 um, met4 strap, shield poly    19.4    8.3   1.43    678        1.50     0.00      2.45        25.7          3.51         24.1           -12.8         yes
   9 x 12 / 6 um, met4 strap, shield none   20.5    11.0  1.89    848        1.38     0.00      2.54        25.4          3.51         23.9           -14.6         yes
   8 x 12 / 6 um, met4 strap, shield poly   18.4    10.8  1.81    848        2.00     0.00      2.49        24.3          3.51         22.8           -13.0         yes
   9 x 8 / 6 um, met4 strap, shield none    26.3    9.2   1.71    509        0.88     0.00      2.50        27.7          3.51         26.0           -16.3         yes
   10 x 12 / 9 um, met4 strap, shield none  18.4    9.8   1.71    848        1.12     0.00      2.53        25.9          3.51         24.4           -14.3         yes
   8 x 8 / 3 um, met4 strap, shield none    26.7    9.9   2.24    509        1.50     0.00      2.50        26.3          3.51         24.7           -14.4         yes
   10 x 10 / 9 um, met4 strap, shield none  21.2    9.2   1.61    509        1.12     0.15      2.52        26.9          3.52         25.2           -12.5         yes
   7 x 8 / 6 um, met4 strap, shield none    19.4    8.3   1.38    678        1.00     0.00      2.50        26.9          3.52         25.2           -12.5         yes
   10 x 8 / 6 um, met4 strap, shield poly   29.5    9.6   1.92    339        3.25     0.00      2.44        24.5          3.52         23.0           -14.1         yes
   10 x 12 / 6 um, met4 strap, shield poly  22.3    11.3  2.12    509        2.75     0.20      2.47        24.0          3.52         22.5           -13.2         yes
   9 x 12 / 9 um, met4 strap, shield poly   17.3    9.8   1.68    848        1.88     0.00      2.49        24.5          3.53         23.0           -12.4         yes
   10 x 15 / 3 um, met4 strap, shield none  21.8    13.1  2.94    678        2.25     0.00      2.60        24.4          3.53         23.0           -12.6         yes
   9 x 12 / 6 um, met4 strap, shield poly   20.5    11.0  1.97    509        2.50     0.30      2.48        24.1          3.53         22.6           -13.0         yes
   8 x 10 / 9 um, met4 strap, shield none   17.7    8.9   1.39    848        1.00     0.00      2.53        26.2          3.54         24.6           -14.0         yes
   7 x 8 / 3 um, met4 strap, shield none    22.2    9.2   1.97    509        1.75     0.05      2.52        25.7          3.55         24.2           -12.7         yes
   9 x 8 / 6 um, met4 strap, shield poly    26.3    9.2   1.76    339        2.12     0.15      2.44        25.3          3.55         23.7           -14.2         yes
   8 x 15 / 3 um, met4 strap, shield none   18.0    12.5  2.50    848        2.00     0.00      2.60        24.2          3.55         22.8           -12.3         yes
   9 x 10 / 9 um, met4 strap, shield none   19.7    9.1   1.50    509        1.38     0.25      2.55        26.1          3.56         24.5           -12.2         yes
   9 x 10 / 6 um, met4 strap, shield none   23.2    10.3  1.80    339        1.88     0.30      2.55        25.4          3.56         23.8           -13.0         yes
   7 x 10 / 9 um, met4 strap, shield none   15.5    8.6   1.25    848        1.62     0.00      2.55        25.0          3.56         23.5           -11.1         yes
   7 x 12 / 6 um, met4 strap, shield none   15.9    10.3  1.56    678        1.88     0.35      2.55        24.5          3.56         23.0           -12.0         yes
   8 x 15 / 3 um, met4 strap, shield none   18.0    12.5  2.50    678        2.50     0.15      2.59        23.8          3.56         22.4           -12.1         yes
   10 x 8 / 6 um, met4 strap, shield none   29.5    9.6   1.85    339        1.00     0.00      2.56        27.9          3.56         26.1           -13.4         yes
   8 x 10 / 6 um, met4 strap, shield none   20.5    10.0  1.64    848        1.25     0.00      2.56        25.6          3.56         24.1           -15.4         yes
   7 x 10 / 3 um, met4 strap, shield none   20.0    10.4  2.05    509        2.25     0.25      2.54        24.5          3.57         23.0           -12.5         yes
   8 x 12 / 3 um, met4 strap, shield poly   21.3    11.9  2.47    678        3.00     0.05      2.54        23.3          3.57         22.0           -12.9         yes
   8 x 10 / 9 um, met4 strap, shield poly   17.7    8.9   1.45    678        1.88     0.15      2.50        24.8          3.57         23.2           -12.5         yes
   10 x 12 / 9 um, met4 strap, shield poly  18.4    9.8   1.79    678        2.25     0.15      2.51        24.2          3.57         22.7           -12.5         yes
   8 x 8 / 9 um, met4 strap, shield poly    19.8    7.9   1.34    678        1.25     0.00      2.49        26.1          3.57         24.4           -13.9         yes
   10 x 12 / 9 um, met4 strap, shield poly  18.4    9.8   1.79    848        1.75     0.00      2.53        24.6          3.57         23.1           -13.1         yes
   8 x 10 / 9 um, met4 strap, shield poly   17.7    8.9   1.45    848        1.50     0.00      2.52        25.0          3.58         23.5           -13.4         yes
   8 x 10 / 3 um, met4 strap, shield poly   23.8    11.1  2.38    678        2.62     0.00      2.54        23.9          3.58         22.5           -13.3         yes
   8 x 8 / 6 um, met4 strap, shield none    23.0    8.8   1.55    678        0.88     0.00      2.55        26.9          3.58         25.3           -15.7         yes
   8 x 12 / 9 um, met4 strap, shield none   15.9    9.7   1.48    678        1.75     0.30      2.57        24.8          3.58         23.3           -12.0         yes
   9 x 10 / 3 um, met4 strap, shield none   27.5    11.6  2.56    339        2.62     0.10      2.58        24.7          3.58         23.3           -13.6         yes
   10 x 12 / 6 um, met4 strap, shield none  22.3    11.3  2.03    339        1.75     0.40      2.58        25.2          3.58         23.6           -13.3         yes
   6 x 10 / 3 um, met4 strap, shield none   16.2    9.6   1.77    848        1.75     0.05      2.56        24.6          3.58         23.1           -11.7         yes
   9 x 12 / 6 um, met4 strap, shield poly   20.5    11.0  1.97    848        2.12     0.00      2.55        24.0          3.58         22.6           -13.6         yes
   8 x 8 / 6 um, met4 strap, shield poly    23.0    8.8   1.60    678        1.50     0.00      2.51        25.5          3.59         23.9           -14.8         yes
   9 x 15 / 3 um, met4 strap, shield none   20.1    12.8  2.73    509        2.50     0.30      2.61        24.0          3.59         22.6           -12.6         yes
   9 x 10 / 9 um, met4 strap, shield none   19.7    9.1   1.50    848        1.00     0.00      2.58        26.1          3.60         24.5           -15.8         yes
   9 x 15 / 3 um, met4 strap, shield none   20.1    12.8  2.73    848        2.00     0.00      2.64        24.2          3.60         22.8           -13.1         yes
   10 x 12 / 9 um, met4 strap, shield none  18.4    9.8   1.71    509        1.88     0.35      2.59        24.9          3.60         23.4           -12.2         yes
   8 x 8 / 9 um, met4 strap, shield none    19.8    7.9   1.29    678        0.75     0.00      2.56        27.4          3.60         25.6           -13.5         yes
   9 x 10 / 9 um, met4 strap, shield poly   19.7    9.1   1.57    509        2.00     0.30      2.50        24.8          3.60         23.2           -13.2         yes
   7 x 10 / 6 um, met4 strap, shield poly   17.6    9.4   1.52    678        2.00     0.25      2.53        24.4          3.60         22.9           -12.7         yes
   9 x 8 / 6 um, met4 strap, shield none    26.3    9.2   1.71    339        1.25     0.15      2.57        26.9          3.60         25.2           -13.6         yes
   10 x 15 / 3 um, met4 strap, shield none  21.8    13.1  2.94    509        2.62     0.20      2.63        24.0          3.60         22.6           -12.6         yes
   9 x 10 / 3 um, met4 strap, shield none   27.5    11.6  2.56    509        2.50     0.00      2.62        24.7          3.60         23.3           -13.7         yes
   10 x 8 / 9 um, met4 strap, shield none   24.4    8.3   1.51    509        0.62     0.00      2.58        28.3          3.60         26.5           -13.7         yes
   7 x 10 / 3 um, met4 strap, shield none   20.0    10.4  2.05    848        1.50     0.00      2.59        25.0          3.60         23.5           -13.7         yes
   8 x 10 / 6 um, met4 strap, shield poly   20.5    10.0  1.71    848        1.75     0.00      2.55        24.6          3.61         23.1           -14.2         yes
   9 x 12 / 3 um, met4 strap, shield none   24.2    12.4  2.63    678        2.25     0.00      2.64        24.4          3.61         23.0           -13.3         yes
   9 x 12 / 3 um, met4 strap, shield none   24.2    12.4  2.63    339        2.88     0.25      2.61        24.0          3.61         22.5           -13.1         yes
   7 x 10 / 3 um, met4 strap, shield poly   20.0    10.4  2.11    678        2.38     0.10      2.55        24.0          3.61         22.5           -12.8         yes
   10 x 12 / 3 um, met4 strap, shield none  26.9    12.8  2.85    509        3.00     0.00      2.65        24.0          3.61         22.7           -13.2         yes
   10 x 15 / 6 um, met4 strap, shield none  18.0    11.5  2.17    509        2.00     0.45      2.62        24.4          3.62         23.0           -12.5         yes
   7 x 8 / 3 um, met4 strap, shield none    22.2    9.2   1.97    678        1.38     0.00      2.57        25.8          3.62         24.2           -14.6         yes
   8 x 15 / 6 um, met4 strap, shield none   15.5    11.4  1.88    678        2.12     0.40      2.62        24.0          3.62         22.5           -12.2         yes
   9 x 8 / 9 um, met4 strap, shield none    22.3    8.1   1.41    509        1.00     0.05      2.58        27.4          3.62         25.6           -12.0         yes
   8 x 8 / 3 um, met4 strap, shield poly    26.7    9.9   2.30    509        2.88     0.00      2.54        24.1          3.62         22.7           -13.6         yes
   9 x 8 / 9 um, met4 strap, shield poly    22.3    8.1   1.46    678        1.25     0.00      2.52        25.9          3.62         24.3           -15.3         yes
   10 x 10 / 6 um, met4 strap, shield poly  25.7    10.6  2.02    339        3.00     0.25      2.52        23.9          3.63         22.3           -13.7         yes
   8 x 8 / 3 um, met4 strap, shield none    26.7    9.9   2.24    339        2.12     0.15      2.58        25.3          3.63         23.7           -13.5         yes
   9 x 10 / 9 um, met4 strap, shield poly   19.7    9.1   1.57    848        1.50     0.00      2.55        24.9          3.63         23.4           -14.4         yes
   9 x 10 / 6 um, met4 strap, shield poly   23.2    10.3  1.87    339        2.75     0.35      2.52        23.9          3.63         22.4           -13.9         yes
   8 x 10 / 3 um, met4 strap, shield poly   23.8    11.1  2.38    509        2.88     0.20      2.55        23.7          3.63         22.2           -13.2         yes
   8 x 10 / 3 um, met4 strap, shield none   23.8    11.1  2.31    339        2.25     0.35      2.59        24.5          3.64         23.0           -13.3         yes
   8 x 12 / 3 um, met4 strap, shield none   21.3    11.9  2.39    848        1.88     0.00      2.65        24.3          3.64         22.9           -13.5         yes
   9 x 8 / 9 um, met4 strap, shield none    22.3    8.1   1.41    678        0.62     0.00      2.60        27.5          3.65         25.8           -16.0         yes
   6 x 8 / 6 um, met4 strap, shield none    15.8    7.7   1.20    848        1.38     0.00      2.60        25.4          3.65         23.8           -11.5         yes
   10 x 10 / 6 um, met4 strap, shield none  25.7    10.6  1.94    678        1.75     0.00      2.66        25.2          3.65         23.8           -14.6         yes
   10 x 8 / 9 um, met4 strap, shield poly   24.4    8.3   1.58    339        2.25     0.20      2.52        25.0          3.65         23.3           -13.8         yes
   7 x 8 / 6 um, met4 strap, shield none    19.4    8.3   1.38    509        1.38     0.30      2.59        25.9          3.65         24.2           -12.8         yes
   8 x 8 / 9 um, met4 strap, shield poly    19.8    7.9   1.34    509        1.88     0.20      2.54        25.2          3.65         23.5           -12.9         yes
   7 x 12 / 6 um, met4 strap, shield poly   15.9    10.3  1.63    848        2.38     0.20      2.59        23.4          3.66         22.0           -12.1         yes
   8 x 10 / 9 um, met4 strap, shield none   17.7    8.9   1.39    509        1.75     0.40      2.61        25.0          3.66         23.4           -12.4         yes
   7 x 12 / 3 um, met4 strap, shield poly   18.1    11.2  2.19    848        2.75     0.05      2.61        23.0          3.66         21.7           -12.3         yes
   6 x 10 / 6 um, met4 strap, shield none   14.5    8.8   1.28    848        1.88     0.20      2.62        24.2          3.66         22.7           -11.5         yes
   10 x 15 / 9 um, met4 strap, shield none  14.7    10.1  1.86    848        1.88     0.15      2.65        24.2          3.66         22.8           -11.6         yes
   7 x 8 / 6 um, met4 strap, shield none    19.4    8.3   1.38    848        1.00     0.00      2.60        26.0          3.66         24.4           -16.0         yes
   7 x 10 / 6 um, met4 strap, shield none   17.6    9.4   1.47    509        1.75     0.50      2.60        24.8          3.66         23.2           -12.9         yes
   9 x 12 / 9 um, met4 strap, shield none   17.3    9.8   1.60    509        1.75     0.50      2.63        24.8          3.67         23.2           -12.8         yes
   9 x 12 / 9 um, met4 strap, shield poly   17.3    9.8   1.68    678        2.12     0.30      2.58        24.1          3.67         22.5           -12.7         yes
   9 x 15 / 6 um, met4 strap, shield none   16.9    11.5  2.03    509        2.25     0.55      2.65        23.9          3.67         22.4           -12.6         yes
   6 x 8 / 3 um, met4 strap, shield none    17.8    8.5   1.70    848        1.25     0.00      2.61        25.5          3.67         23.9           -13.5         yes
   9 x 12 / 6 um, met4 strap, shield none   20.5    11.0  1.89    339        1.75     0.55      2.63        24.8          3.67         23.2           -13.3         yes
   8 x 12 / 9 um, met4 strap, shield poly   15.9    9.7   1.56    848        2.25     0.15      2.60        23.6          3.67         22.1           -12.2         yes
   7 x 15 / 3 um, met4 strap, shield none   15.6    11.9  2.24    848        2.25     0.25      2.67        23.4          3.68         22.0           -11.9         yes
   7 x 8 / 9 um, met4 strap, shield none    17.1    7.5   1.16    848        0.88     0.00      2.61        26.4          3.68         24.7           -13.2         yes
   7 x 12 / 9 um, met4 strap, shield none   14.1    9.4   1.34    848        1.75     0.30      2.64        24.3          3.68         22.7           -11.9         yes
   6 x 8 / 3 um, met4 strap, shield none    17.8    8.5   1.70    678        1.62     0.15      2.61        25.1          3.68         23.5           -12.3         yes
   10 x 12 / 6 um, met4 strap, shield none  22.3    11.3  2.03    848        1.75     0.00      2.69        24.5          3.68         23.2           -14.2         yes
   7 x 8 / 6 um, met4 strap, shield poly    19.4    8.3   1.43    509        2.00     0.30      2.56        24.7          3.68         23.1           -13.1         yes
   8 x 8 / 9 um, met4 strap, shield none    19.8    7.9   1.29    509        1.38     0.20      2.62        26.2          3.68         24.5           -12.2         yes
   10 x 15 / 3 um, met5, shield none        21.8    8.7   2.16    509        1.75     0.00      2.65        25.7          3.69         24.2           -12.3         yes
   9 x 15 / 3 um, met5, shield none         20.1    8.5   2.00    678        1.12     0.00      2.65        26.2          3.69         24.6           -13.8         yes
   7 x 10 / 9 um, met4 strap, shield none   15.5    8.6   1.25    678        1.88     0.35      2.64        24.5          3.69         22.9           -11.8         yes
   10 x 12 / 6 um, met5, shield poly        22.3    7.5   1.60    509        1.62     0.00      2.56        25.9          3.69         24.2           -13.6         yes
   7 x 8 / 6 um, met4 strap, shield poly    19.4    8.3   1.43    848        1.25     0.00      2.59        25.3          3.69         23.7           -14.4         yes
   10 x 15 / 6 um, met4 strap, shield poly  18.0    11.5  2.27    848        2.75     0.10      2.64        22.9          3.69         21.6           -12.5         yes
   7 x 10 / 3 um, met4 strap, shield poly   20.0    10.4  2.11    848        2.12     0.00      2.63        23.9          3.70         22.4           -13.4         yes
   7 x 8 / 3 um, met4 strap, shield poly    22.2    9.2   2.02    678        2.00     0.00      2.60        24.6          3.70         23.1           -14.0         yes
   9 x 15 / 9 um, met4 strap, shield none   14.2    10.2  1.75    848        2.00     0.25      2.68        23.8          3.70         22.4           -11.8         yes
   8 x 15 / 3 um, met5, shield none         18.0    8.2   1.83    678        1.62     0.00      2.65        25.3          3.70         23.8           -12.0         yes
   10 x 8 / 6 um, met4 strap, shield none   29.5    9.6   1.85    509        1.50     0.00      2.67        26.2          3.70         24.7           -15.2         yes
   7 x 8 / 9 um, met4 strap, shield none    17.1    7.5   1.16    678        1.38     0.15      2.63        25.7          3.70         24.1           -11.7         yes
   7 x 8 / 3 um, met4 strap, shield poly    22.2    9.2   2.02    509        2.38     0.15      2.59        24.4          3.70         22.8           -13.6         yes
   7 x 8 / 9 um, met4 strap, shield poly    17.1    7.5   1.20    848        1.25     0.00      2.60        25.4          3.70         23.8           -13.2         yes
   10 x 12 / 3 um, met4 strap, shield none  26.9    12.8  2.85    339        3.62     0.15      2.70        23.3          3.70         21.9           -13.2         yes
   7 x 10 / 9 um, met4 strap, shield poly   15.5    8.6   1.31    848        2.00     0.15      2.61        24.0          3.71         22.5           -12.0         yes
   7 x 12 / 3 um, met4 strap, shield none   18.1    11.2  2.12    509        2.38     0.50      2.65        23.7          3.71         22.3           -12.8         yes
   9 x 12 / 3 um, met5, shield none         24.2    8.1   1.88    509        0.88     0.00      2.63        27.3          3.71         25.5           -14.8         yes
   9 x 15 / 6 um, met4 strap, shield poly   16.9    11.5  2.13    848        2.50     0.20      2.65        23.1          3.71         21.7           -12.3         yes
   8 x 8 / 6 um, met4 strap, shield none    23.0    8.8   1.55    339        1.38     0.35      2.63        26.0          3.71         24.2           -13.6         yes
   8 x 8 / 6 um, met4 strap, shield poly    23.0    8.8   1.60    339        2.00     0.35      2.55        24.9          3.71         23.1           -14.4         yes
   10 x 10 / 9 um, met4 strap, shield none  21.2    9.2   1.61    848        1.25     0.00      2.68        25.4          3.71         23.9           -16.1         yes
   8 x 10 / 6 um, met4 strap, shield none   20.5    10.0  1.64    339        1.62     0.55      2.63        25.1          3.71         23.4           -13.6         yes
   6 x 8 / 3 um, met4 strap, shield poly    17.8    8.5   1.74    848        1.50     0.00      2.62        24.9          3.72         23.3           -12.9         yes
   7 x 15 / 6 um, met4 strap, shield none   13.8    11.0  1.70    848        2.38     0.40      2.70        23.1          3.73         21.7           -11.8         yes
   6 x 8 / 6 um, met4 strap, shield poly    15.8    7.7   1.24    848        1.88     0.05      2.62        24.3          3.73         22.8           -11.8         yes
   6 x 12 / 3 um, met4 strap, shield none   14.8    10.4  1.84    848        2.25     0.30      2.68        23.4          3.73         21.9           -11.9         yes
   9 x 12 / 3 um, met5, shield poly         24.2    8.1   1.93    509        1.75     0.00      2.60        25.5          3.73         23.9           -14.6         yes
   8 x 12 / 3 um, met4 strap, shield none   21.3    11.9  2.39    339        2.25     0.50      2.67        24.1          3.74         22.5           -13.3         yes
   10 x 10 / 6 um, met4 strap, shield poly  25.7    10.6  2.02    678        2.88     0.00      2.67        23.5          3.74         22.1           -13.2         yes
   6 x 10 / 3 um, met4 strap, shield none   16.2    9.6   1.77    678        1.88     0.40      2.67        24.3          3.74         22.7           -12.3         yes
   8 x 12 / 3 um, met4 strap, shield poly   21.3    11.9  2.47    848        2.75     0.00      2.69        23.0          3.74         21.7           -13.1         yes
   8 x 12 / 3 um, met5, shield none         21.3    7.8   1.71    509        1.12     0.10      2.66        26.6          3.75         24.9           -12.9         yes
   9 x 15 / 3 um, met5, shield none         20.1    8.5   2.00    509        1.88     0.15      2.69        25.2          3.75         23.6           -12.3         yes
   8 x 12 / 6 um, met4 strap, shield poly   18.4    10.8  1.81    509        2.62     0.50      2.63        23.4          3.75         21.9           -13.2         yes
   9 x 8 / 3 um, met4 strap, shield none    31.2    10.5  2.49    339        2.88     0.00      2.70        24.6          3.75         23.2           -14.0         yes
   10 x 15 / 6 um, met5, shield none        18.0    7.7   1.69    678        1.50     0.00      2.70        25.6          3.75         24.0           -11.6         yes
   10 x 10 / 9 um, met4 strap, shield poly  21.2    9.2   1.68    848        1.75     0.00      2.65        24.4          3.75         22.9           -14.1         yes
   7 x 8 / 9 um, met4 strap, shield poly    17.1    7.5   1.20    678        1.75     0.20      2.62        24.8          3.75         23.2           -12.5         yes
   8 x 12 / 3 um, met4 strap, shield poly   21.3    11.9  2.47    509        3.12     0.35      2.65        23.0          3.75         21.6           -13.2         yes
   8 x 12 / 3 um, met5, shield poly         21.3    7.8   1.75    509        1.75     0.10      2.61        25.4          3.76         23.7           -13.6         yes
   8 x 10 / 3 um, met5, shield poly         23.8    7.2   1.67    509        1.25     0.00      2.60        26.4          3.76         24.6           -14.5         yes
   9 x 15 / 3 um, met5, shield poly         20.1    8.5   2.06    678        1.88     0.00      2.66        24.7          3.77         23.1           -13.4         yes
   8 x 12 / 6 um, met5, shield poly         18.4    7.1   1.37    678        1.50     0.00      2.63        25.5          3.77         23.8           -12.7         yes
   8 x 12 / 3 um, met5, shield none         21.3    7.8   1.71    678        0.88     0.00      2.67        26.7          3.77         24.9           -15.7         yes
   10 x 12 / 6 um, met4 strap, shield poly  22.3    11.3  2.12    848        2.62     0.00      2.71        23.2          3.77         21.8           -13.2         yes
   8 x 12 / 6 um, met5, shield none         18.4    7.1   1.32    678        1.00     0.00      2.68        26.6          3.77         24.9           -12.2         yes
   10 x 8 / 9 um, met4 strap, shield none   24.4    8.3   1.51    678        1.00     0.00      2.70        26.5          3.77         24.9           -17.1         yes
   8 x 15 / 6 um, met5, shield none         15.5    7.6   1.46    848        1.38     0.00      2.71        25.2          3.77         23.6           -11.9         yes
   10 x 8 / 9 um, met4 strap, shield poly   24.4    8.3   1.58    678        1.75     0.00      2.65        25.0          3.77         23.4           -14.9         yes
   7 x 12 / 6 um, met4 strap, shield none   15.9    10.3  1.56    509        2.12     0.70      2.69        23.8          3.77         22.3           -12.8         yes
   10 x 15 / 3 um, met5, shield none        21.8    8.7   2.16    678        1.25     0.00      2.72        25.8          3.78         24.2           -15.1         yes
   9 x 12 / 6 um, met5, shield poly         20.5    7.3   1.49    678        1.12     0.00      2.63        26.0          3.78         24.3           -14.9         yes
   6 x 10 / 3 um, met4 strap, shield poly   16.2    9.6   1.82    848        2.12     0.20      2.67        23.6          3.78         22.1           -12.3         yes
   8 x 15 / 9 um, met4 strap, shield none   13.4    10.3  1.64    848        2.12     0.40      2.73        23.4          3.78         22.0           -11.8         yes
   8 x 8 / 9 um, met4 strap, shield none    19.8    7.9   1.29    848        0.88     0.00      2.69        26.1          3.78         24.4           -16.3         yes
   10 x 8 / 6 um, met4 strap, shield poly   29.5    9.6   1.92    509        3.12     0.00      2.67        23.8          3.78         22.3           -13.5         yes
   9 x 15 / 6 um, met5, shield none         16.9    7.7   1.58    848        1.00     0.00      2.71        25.9          3.78         24.2           -13.3         yes
   10 x 10 / 9 um, met4 strap, shield none  21.2    9.2   1.61    339        1.50     0.50      2.70        25.3          3.78         23.6           -13.9         yes
   8 x 15 / 3 um, met4 strap, shield none   18.0    12.5  2.50    509        2.62     0.50      2.74        23.3          3.78         21.9           -12.8         yes
   9 x 8 / 9 um, met4 strap, shield poly    22.3    8.1   1.46    339        2.25     0.35      2.61        24.5          3.78         22.8           -13.8         yes
   6 x 8 / 3 um, met4 strap, shield poly    17.8    8.5   1.74    678        2.12     0.20      2.66        24.1          3.78         22.6           -12.7         yes
   7 x 12 / 3 um, met5, shield none         18.1    7.3   1.52    678        1.38     0.05      2.69        25.7          3.78         24.1           -12.1         yes
   8 x 12 / 9 um, met4 strap, shield none   15.9    9.7   1.48    509        1.88     0.65      2.70        24.2          3.78         22.7           -12.7         yes
   9 x 10 / 6 um, met5, shield poly         23.2    6.8   1.39    509        1.00     0.00      2.61        26.9          3.78         25.0           -15.1         yes
   9 x 12 / 6 um, met5, shield none         20.5    7.3   1.44    678        0.62     0.00      2.69        27.4          3.78         25.5           -14.7         yes
   6 x 8 / 6 um, met4 strap, shield none    15.8    7.7   1.20    678        1.50     0.35      2.68        25.0          3.79         23.4           -12.2         yes
   8 x 10 / 3 um, met4 strap, shield none   23.8    11.1  2.31    848        2.12     0.00      2.76        23.9          3.79         22.5           -13.9         yes
   10 x 12 / 6 um, met5, shield none        22.3    7.5   1.55    509        1.12     0.00      2.71        27.0          3.79         25.3           -11.7         yes
   10 x 15 / 3 um, met4 strap, shield none  21.8    13.1  2.94    848        2.50     0.00      2.80        23.3          3.79         22.0           -13.1         yes
   9 x 15 / 6 um, met5, shield none         16.9    7.7   1.58    678        1.38     0.15      2.72        25.5          3.80         23.9           -12.0         yes
   9 x 12 / 6 um, met5, shield poly         20.5    7.3   1.49    509        1.62     0.15      2.63        25.5          3.80         23.8           -13.5         yes
   8 x 10 / 3 um, met5, shield none         23.8    7.2   1.63    509        0.88     0.00      2.68        27.4          3.80         25.6           -13.5         yes
   10 x 8 / 9 um, met4 strap, shield none   24.4    8.3   1.51    339        1.00     0.30      2.71        26.8          3.80         25.0           -13.9         yes
   8 x 10 / 6 um, met4 strap, shield poly   20.5    10.0  1.71    339        2.62     0.55      2.64        23.5          3.80         21.9           -13.9         yes
   7 x 15 / 3 um, met5, shield none         15.6    7.8   1.63    848        1.62     0.05      2.73        24.7          3.80         23.1           -11.8         yes
   8 x 10 / 9 um, met4 strap, shield poly   17.7    8.9   1.45    509        2.12     0.50      2.65        24.1          3.81         22.5           -13.3         yes
   8 x 8 / 3 um, met4 strap, shield none    26.7    9.9   2.24    678        2.12     0.00      2.74        24.4          3.81         23.0           -14.3         yes
   8 x 12 / 3 um, met5, shield poly         21.3    7.8   1.75    678        1.38     0.00      2.66        25.5          3.81         23.8           -15.1         yes
   8 x 8 / 9 um, met4 strap, shield poly    19.8    7.9   1.34    848        1.25     0.00      2.67        25.2          3.81         23.5           -14.9         yes
   10 x 12 / 9 um, met4 strap, shield poly  18.4    9.8   1.79    509        2.38     0.50      2.66        23.7          3.81         22.1           -13.3         yes
   7 x 10 / 3 um, met4 strap, shield poly   20.0    10.4  2.11    509        2.75     0.40      2.68        23.3          3.81         21.8           -13.3         yes
   10 x 12 / 3 um, met5, shield none        26.9    8.4   2.04    339        1.38     0.05      2.72        26.6          3.81         24.8           -13.6         yes
   6 x 10 / 6 um, met4 strap, shield none   14.5    8.8   1.28    678        2.00     0.55      2.72        23.9          3.81         22.3           -12.2         yes
   10 x 15 / 9 um, met4 strap, shield none  14.7    10.1  1.86    678        2.00     0.50      2.76        23.9          3.82         22.4           -12.2         yes
   9 x 10 / 6 um, met4 strap, shield none   23.2    10.3  1.80    848        1.88     0.00      2.78        24.2          3.82         22.9           -14.2         yes
   6 x 12 / 6 um, met4 strap, shield none   13.3    9.7   1.37    848        2.00     0.50      2.74        23.5          3.82         22.0           -12.1         yes
   8 x 15 / 3 um, met5, shield none         18.0    8.2   1.83    848        1.25     0.00      2.74        25.3          3.82         23.7           -14.5         yes
   8 x 12 / 6 um, met4 strap, shield none   18.4    10.8  1.73    339        2.12     0.70      2.72        23.8          3.83         22.2           -13.5         yes
   9 x 10 / 3 um, met5, shield poly         27.5    7.6   1.85    339        2.12     0.00      2.64        25.5          3.83         23.7           -14.6         yes
   9 x 12 / 6 um, met5, shield none         20.5    7.3   1.44    509        1.12     0.15      2.72        26.6          3.83         24.8           -12.2         yes
   10 x 15 / 6 um, met5, shield none        18.0    7.7   1.69    848        1.00     0.00      2.75        25.8          3.84         24.2           -14.9         yes
   7 x 12 / 3 um, met4 strap, shield poly   18.1    11.2  2.19    678        2.62     0.40      2.72        23.1          3.84         21.6           -12.8         yes
   10 x 15 / 6 um, met4 strap, shield poly  18.0    11.5  2.27    678        2.88     0.40      2.73        22.8          3.84         21.3           -12.8         yes
   10 x 12 / 3 um, met5, shield none        26.9    8.4   2.04    509        1.25     0.00      2.74        26.4          3.84         24.7           -16.0         yes
   9 x 8 / 6 um, met4 strap, shield none    26.3    9.2   1.71    678        1.75     0.00      2.77        25.0          3.84         23.6           -14.6         yes
   7 x 12 / 6 um, met4 strap, shield poly   15.9    10.3  1.63    678        2.38     0.55      2.71        23.3          3.84         21.7           -12.8         yes
   9 x 10 / 9 um, met4 strap, shield none   19.7    9.1   1.50    339        1.75     0.60      2.73        24.7          3.84         23.0           -13.5         yes
   7 x 12 / 6 um, met5, shield none         15.9    6.7   1.18    848        1.12     0.00      2.73        25.7          3.84         24.0           -12.2         yes
   7 x 10 / 6 um, met4 strap, shield poly   17.6    9.4   1.52    509        2.12     0.60      2.68        23.9          3.85         22.3           -13.4         yes
   8 x 15 / 6 um, met4 strap, shield none   15.5    11.4  1.88    509        2.25     0.75      2.76        23.4          3.85         21.9           -12.9         yes
   10 x 10 / 9 um, met4 strap, shield poly  21.2    9.2   1.68    339        2.38     0.50      2.66        23.9          3.85         22.2           -14.1         yes
   7 x 12 / 9 um, met4 strap, shield none   14.1    9.4   1.34    678        1.88     0.65      2.75        23.9          3.85         22.3           -12.5         yes
   7 x 8 / 3 um, met4 strap, shield none    22.2    9.2   1.97    339        2.12     0.40      2.72        24.4          3.85         22.8           -13.8         yes
   10 x 12 / 6 um, met4 strap, shield poly  22.3    11.3  2.12    339        3.25     0.50      2.69        22.8          3.85         21.3           -13.8         yes
   6 x 8 / 9 um, met4 strap, shield none    14.2    7.1   1.01    848        1.62     0.20      2.74        24.5          3.85         22.9           -11.6         yes
   7 x 12 / 3 um, met5, shield none         18.1    7.3   1.52    848        1.00     0.00      2.74        25.8          3.86         24.1           -15.0         yes
   9 x 8 / 9 um, met4 strap, shield none    22.3    8.1   1.41    339        1.50     0.40      2.74        25.6          3.86         23.8           -13.4         yes
   7 x 15 / 3 um, met4 strap, shield none   15.6    11.9  2.24    678        2.38     0.60      2.79        23.1          3.86         21.7           -12.5         yes
   9 x 15 / 6 um, met5, shield poly         16.9    7.7   1.64    848        1.62     0.00      2.72        24.6          3.86         23.0           -13.1         yes
   9 x 15 / 9 um, met4 strap, shield none   14.2    10.2  1.75    678        2.00     0.60      2.78        23.7          3.86         22.2           -12.3         yes
   8 x 12 / 9 um, met4 strap, shield poly   15.9    9.7   1.56    678        2.25     0.50      2.72        23.5          3.86         21.9           -12.8         yes
   10 x 12 / 6 um, met5, shield none        22.3    7.5   1.55    678        0.75     0.00      2.75        27.0          3.86         25.2           -17.8         yes
   10 x 10 / 6 um, met5, shield poly        25.7    7.0   1.51    509        1.12     0.00      2.66        26.5          3.86         24.7           -16.8         yes
   7 x 12 / 3 um, met5, shield poly         18.1    7.3   1.56    678        1.75     0.10      2.71        24.8          3.86         23.1           -12.9         yes
   9 x 15 / 6 um, met4 strap, shield poly   16.9    11.5  2.13    678        2.75     0.50      2.75        22.8          3.87         21.3           -12.8         yes
   10 x 15 / 6 um, met5, shield poly        18.0    7.7   1.76    678        2.00     0.10      2.72        24.4          3.87         22.8           -12.7         yes
   9 x 10 / 6 um, met4 strap, shield poly   23.2    10.3  1.87    848        2.50     0.00      2.77        23.3          3.87         21.9           -13.3         yes
   7 x 10 / 3 um, met5, shield none         20.0    6.7   1.44    678        0.75     0.00      2.73        26.9          3.87         25.1           -14.2         yes
   9 x 12 / 3 um, met5, shield none         24.2    8.1   1.88    339        1.62     0.20      2.75        25.7          3.88         24.0           -13.5         yes
   8 x 10 / 6 um, met5, shield poly         20.5    6.5   1.27    509        1.62     0.10      2.68        25.6          3.88         23.9           -12.6         yes
   10 x 12 / 6 um, met5, shield poly        22.3    7.5   1.60    678        1.38     0.00      2.70        25.5          3.88         23.8           -16.0         yes
   10 x 10 / 6 um, met5, shield poly        25.7    7.0   1.51    339        1.62     0.10      2.66        26.0          3.88         24.1           -14.4         yes
   8 x 10 / 3 um, met4 strap, shield poly   23.8    11.1  2.38    848        2.88     0.00      2.79        22.8          3.88         21.4           -13.2         yes
   7 x 8 / 9 um, met4 strap, shield none    17.1    7.5   1.16    509        1.75     0.50      2.75        24.7          3.89         23.0           -12.6         yes
   9 x 8 / 6 um, met4 strap, shield poly    26.3    9.2   1.76    678        2.62     0.00      2.76        23.7          3.89         22.2           -13.8         yes
   6 x 8 / 3 um, met4 strap, shield none    17.8    8.5   1.70    509        1.88     0.50      2.74        24.4          3.89         22.7           -13.2         yes
   8 x 15 / 3 um, met5, shield none         18.0    8.2   1.83    509        1.88     0.35      2.78        24.6          3.89         23.0           -12.8         yes
   10 x 15 / 3 um, met5, shield poly        21.8    8.7   2.22    678        2.12     0.00      2.75        24.2          3.89         22.7           -13.9         yes
   7 x 10 / 9 um, met4 strap, shield poly   15.5    8.6   1.31    678        2.12     0.50      2.73        23.7          3.89         22.1           -12.7         yes
   6 x 10 / 6 um, met4 strap, shield poly   14.5    8.8   1.33    848        2.00     0.40      2.74        23.5          3.89         22.0           -12.3         yes
   7 x 15 / 6 um, met4 strap, shield none   13.8    11.0  1.70    678        2.25     0.75      2.80        23.1          3.89         21.6           -12.3         yes
   9 x 15 / 3 um, met5, shield none         20.1    8.5   2.00    848        1.25     0.00      2.80        25.2          3.89         23.6           -15.0         yes
   7 x 12 / 6 um, met5, shield poly         15.9    6.7   1.22    848        1.62     0.00      2.73        24.6          3.89         23.0           -12.2         yes
   6 x 10 / 9 um, met4 strap, shield none   13.0    8.1   1.10    848        1.88     0.45      2.78        23.7          3.89         22.2           -11.9         yes
   8 x 12 / 6 um, met5, shield none         18.4    7.1   1.32    848        0.75     0.00      2.76        26.3          3.89         24.5           -15.6         yes
   8 x 15 / 6 um, met5, shield none         15.5    7.6   1.46    678        1.75     0.30      2.79        24.5          3.89         22.9           -12.2         yes
   8 x 10 / 6 um, met5, shield poly         20.5    6.5   1.27    678        0.88     0.00      2.70        26.5          3.90         24.6           -16.1         yes
   10 x 15 / 3 um, met5, shield poly        21.8    8.7   2.22    509        2.50     0.15      2.74        24.0          3.90         22.4           -13.6         yes
   6 x 8 / 6 um, met4 strap, shield poly    15.8    7.7   1.24    678        2.00     0.40      2.73        24.0          3.90         22.4           -12.5         yes
   7 x 10 / 3 um, met4 strap, shield none   20.0    10.4  2.05    339        2.50     0.60      2.77        23.4          3.90         21.9           -13.5         yes
   9 x 10 / 3 um, met5, shield none         27.5    7.6   1.80    339        1.50     0.00      2.76        26.6          3.90         24.8           -12.6         yes
   10 x 12 / 9 um, met5, shield poly        18.4    6.6   1.41    678        1.38     0.00      2.72        25.6          3.90         23.8           -12.7         yes
   7 x 10 / 3 um, met5, shield poly         20.0    6.7   1.48    678        1.12     0.00      2.71        26.0          3.90         24.2           -14.7         yes
   6 x 12 / 3 um, met4 strap, shield none   14.8    10.4  1.84    678        2.25     0.65      2.79        23.2          3.90         21.7           -12.5         yes
   9 x 10 / 6 um, met5, shield none         23.2    6.8   1.35    509        0.62     0.00      2.77        28.1          3.91         26.1           -12.6         yes
   8 x 15 / 3 um, met5, shield poly         18.0    8.2   1.89    678        2.12     0.15      2.76        24.0          3.91         22.4           -13.2         yes
   7 x 8 / 3 um, met4 strap, shield none    22.2    9.2   1.97    848        1.75     0.00      2.81        24.3          3.91         22.8           -14.3         yes
   9 x 12 / 3 um, met5, shield poly         24.2    8.1   1.93    339        2.50     0.20      2.71        24.3          3.91         22.6           -14.2         yes
   8 x 15 / 6 um, met4 strap, shield poly   15.5    11.4  1.97    848        2.88     0.40      2.79        22.3          3.91         20.9           -12.5         yes
   10 x 15 / 3 um, met4 strap, shield none  21.8    13.1  2.94    339        3.12     0.50      2.84        22.8          3.91         21.4           -13.2         yes
   10 x 12 / 9 um, met4 strap, shield none  18.4    9.8   1.71    339        2.25     0.70      2.80        23.6          3.91         22.0           -13.4         yes
   8 x 8 / 3 um, met4 strap, shield poly    26.7    9.9   2.30    678        3.00     0.00      2.79        23.2          3.91         21.8           -13.3         yes
   7 x 12 / 3 um, met5, shield poly         18.1    7.3   1.56    848        1.25     0.00      2.75        25.1          3.92         23.4           -14.1         yes
   10 x 12 / 9 um, met5, shield none        18.4    6.6   1.36    678        1.00     0.00      2.79        26.6          3.92         24.8           -12.0         yes
   8 x 15 / 3 um, met5, shield poly         18.0    8.2   1.89    848        1.75     0.00      2.78        24.2          3.92         22.6           -13.7         yes
   10 x 15 / 6 um, met5, shield poly        18.0    7.7   1.76    848        1.50     0.00      2.76        24.7          3.92         23.0           -13.9         yes
   8 x 12 / 6 um, met5, shield none         18.4    7.1   1.32    509        1.62     0.30      2.78        25.2          3.92         23.6           -12.3         yes
   8 x 10 / 6 um, met5, shield none         20.5    6.5   1.23    678        0.50     0.00      2.77        27.6          3.92         25.7           -15.3         yes
   9 x 12 / 9 um, met4 strap, shield poly   17.3    9.8   1.68    509        2.25     0.65      2.74        23.6          3.92         22.0           -13.4         yes
   7 x 10 / 9 um, met4 strap, shield none   15.5    8.6   1.25    509        1.75     0.75      2.78        24.2          3.93         22.6           -13.1         yes
   10 x 10 / 3 um, met4 strap, shield none  31.0    12.2  2.79    339        5.25     0.05      2.88        22.0          3.93         20.7           -13.6         yes
   8 x 12 / 9 um, met5, shield none         15.9    6.4   1.17    848        1.00     0.00      2.80        25.9          3.93         24.1           -12.6         yes
   8 x 8 / 3 um, met4 strap, shield poly    26.7    9.9   2.30    339        3.25     0.30      2.74        23.2          3.93         21.6           -14.0         yes
   10 x 12 / 3 um, met5, shield poly        26.9    8.4   2.09    339        3.00     0.10      2.73        23.9          3.94         22.3           -14.5         yes
   8 x 8 / 6 um, met4 strap, shield none    23.0    8.8   1.55    848        1.62     0.00      2.84        24.5          3.94         23.1           -14.6         yes
   9 x 12 / 6 um, met4 strap, shield poly   20.5    11.0  1.97    339        2.75     0.65      2.74        23.1          3.94         21.4           -13.8         yes
   9 x 12 / 9 um, met5, shield none         17.3    6.5   1.27    678        1.12     0.10      2.81        26.1          3.94         24.3           -11.9         yes
   8 x 10 / 3 um, met5, shield none         23.8    7.2   1.63    678        0.88     0.00      2.78        26.5          3.94         24.8           -17.5         yes
   8 x 12 / 6 um, met5, shield poly         18.4    7.1   1.37    848        1.12     0.00      2.76        25.3          3.94         23.6           -15.1         yes
   10 x 10 / 6 um, met5, shield none        25.7    7.0   1.46    509        0.38     0.00      2.80        28.5          3.94         26.5           -17.2         yes
   8 x 15 / 6 um, met5, shield poly         15.5    7.6   1.52    848        2.00     0.10      2.79        23.8          3.94         22.2           -12.4         yes
   9 x 12 / 3 um, met5, shield none         24.2    8.1   1.88    678        1.38     0.00      2.82        25.5          3.94         23.9           -15.9         yes
   10 x 15 / 6 um, met5, shield none        18.0    7.7   1.69    509        1.50     0.40      2.82        25.2          3.94         23.5           -13.0         yes
   9 x 8 / 9 um, met4 strap, shield none    22.3    8.1   1.41    848        1.25     0.00      2.84        25.2          3.95         23.6           -15.6         yes
   10 x 12 / 3 um, met5, shield poly        26.9    8.4   2.09    509        2.62     0.00      2.77        24.1          3.95         22.6           -14.4         yes
   7 x 10 / 3 um, met5, shield none         20.0    6.7   1.44    509        1.25     0.20      2.78        26.0          3.95         24.2           -12.7         yes
   10 x 10 / 3 um, met5, shield none        31.0    7.9   1.97    339        1.00     0.00      2.81        27.2          3.95         25.3           -17.1         yes
   9 x 15 / 3 um, met4 strap, shield none   20.1    12.8  2.73    339        2.75     0.65      2.85        22.9          3.95         21.4           -13.3         yes
   9 x 15 / 3 um, met5, shield poly         20.1    8.5   2.06    509        2.12     0.30      2.77        24.2          3.96         22.5           -13.6         yes
   7 x 10 / 6 um, met5, shield none         17.6    6.2   1.10    678        1.38     0.05      2.80        25.7          3.96         24.0           -11.2         yes
   9 x 10 / 3 um, met5, shield none         27.5    7.6   1.80    509        1.00     0.00      2.80        26.8          3.96         25.0           -16.6         yes
   9 x 15 / 6 um, met5, shield poly         16.9    7.7   1.64    678        2.00     0.25      2.78        24.1          3.96         22.4           -12.9         yes
   7 x 12 / 6 um, met5, shield none         15.9    6.7   1.18    678        1.38     0.30      2.81        25.2          3.96         23.5           -12.3         yes
   8 x 15 / 9 um, met4 strap, shield none   13.4    10.3  1.64    678        2.12     0.75      2.85        23.3          3.96         21.7           -12.3         yes
   10 x 10 / 9 um, met5, shield poly        21.2    6.1   1.31    509        1.25     0.05      2.74        26.3          3.96         24.4           -13.2         yes
   9 x 12 / 9 um, met5, shield poly         17.3    6.5   1.32    678        1.75     0.10      2.77        24.8          3.96         23.1           -12.4         yes
   7 x 15 / 3 um, met5, shield none         15.6    7.8   1.63    678        1.75     0.40      2.83        24.3          3.96         22.7           -12.5         yes
   9 x 12 / 9 um, met5, shield none         17.3    6.5   1.27    848        0.75     0.00      2.81        26.4          3.96         24.5           -14.8         yes
   8 x 10 / 3 um, met4 strap, shield poly   23.8    11.1  2.38    339        3.25     0.50      2.77        22.7          3.97         21.2           -13.7         yes
   7 x 8 / 6 um, met4 strap, shield none    19.4    8.3   1.38    339        1.62     0.65      2.79        24.7          3.97         22.9           -13.8         yes
   8 x 8 / 6 um, met4 strap, shield poly    23.0    8.8   1.60    848        2.12     0.00      2.82        23.7          3.97         22.2           -14.3         yes
   8 x 10 / 6 um, met5, shield none         20.5    6.5   1.23    509        1.12     0.15      2.81        26.6          3.97         24.7           -12.1         yes
   9 x 8 / 9 um, met4 strap, shield poly    22.3    8.1   1.46    848        1.75     0.00      2.80        24.2          3.97         22.7           -14.7         yes
   10 x 15 / 6 um, met4 strap, shield none  18.0    11.5  2.17    339        2.25     0.80      2.85        23.3          3.97         21.8           -13.3         yes
   8 x 8 / 9 um, met4 strap, shield none    19.8    7.9   1.29    339        1.88     0.55      2.81        24.5          3.97         22.8           -13.3         yes
   10 x 15 / 9 um, met5, shield none        14.7    6.8   1.50    848        1.50     0.05      2.85        24.8          3.97         23.1           -11.6         yes
   7 x 12 / 3 um, met5, shield none         18.1    7.3   1.52    509        1.62     0.40      2.81        24.9          3.97         23.2           -13.0         yes
   6 x 12 / 6 um, met4 strap, shield none   13.3    9.7   1.37    678        2.25     0.80      2.84        23.0          3.97         21.5           -12.5         yes
   10 x 15 / 3 um, met5, shield none        21.8    8.7   2.16    339        2.25     0.35      2.85        24.2          3.97         22.6           -13.4         yes
   6 x 12 / 3 um, met5, shield none         14.8    6.8   1.32    848        1.50     0.15      2.82        24.6          3.97         23.0           -11.9         yes
   6 x 10 / 3 um, met4 strap, shield poly   16.2    9.6   1.82    678        2.25     0.55      2.80        23.3          3.97         21.7           -13.0         yes
   10 x 12 / 3 um, met4 strap, shield none  26.9    12.8  2.85    678        3.62     0.00      2.96        22.4          3.97         21.2           -12.9         yes
   7 x 10 / 6 um, met5, shield poly         17.6    6.2   1.14    678        1.38     0.10      2.77        25.4          3.98         23.6           -12.8         yes
   8 x 10 / 3 um, met5, shield poly         23.8    7.2   1.67    678        1.38     0.00      2.77        25.4          3.98         23.7           -16.1         yes
   7 x 10 / 3 um, met5, shield poly         20.0    6.7   1.48    509        1.62     0.20      2.76        25.2          3.98         23.4           -13.5         yes
   7 x 15 / 6 um, met5, shield none         13.8    7.3   1.31    848        1.75     0.30      2.85        24.0          3.98         22.4           -12.0         yes
   8 x 12 / 9 um, met5, shield poly         15.9    6.4   1.22    848        1.38     0.00      2.79        25.0          3.98         23.2           -12.5         yes
   9 x 10 / 9 um, met4 strap, shield poly   19.7    9.1   1.57    339        2.25     0.65      2.75        23.7          3.98         21.9           -14.1         yes
   6 x 10 / 3 um, met4 strap, shield none   16.2    9.6   1.77    509        2.12     0.75      2.82        23.6          3.98         22.0           -13.2         yes
   9 x 15 / 3 um, met5, shield poly         20.1    8.5   2.06    848        1.75     0.00      2.83        24.2          3.98         22.6           -13.9         yes
   7 x 8 / 9 um, met4 strap, shield poly    17.1    7.5   1.20    509        2.00     0.55      2.77        24.1          3.98         22.4           -13.3         yes
   8 x 10 / 9 um, met4 strap, shield none   17.7    8.9   1.39    339        2.12     0.75      2.82        23.7          3.99         22.0           -13.6         yes
   7 x 8 / 3 um, met4 strap, shield poly    22.2    9.2   2.02    848        2.25     0.00      2.84        23.5          3.99         22.0           -14.0         yes
   6 x 10 / 3 um, met5, shield none         16.2    6.2   1.25    848        1.00     0.00      2.82        25.8          3.99         24.0           -12.6         yes
   9 x 15 / 6 um, met5, shield none         16.9    7.7   1.58    509        1.62     0.50      2.84        24.7          3.99         23.0           -12.8         yes
   8 x 12 / 6 um, met5, shield poly         18.4    7.1   1.37    509        1.75     0.35      2.77        24.7          3.99         23.0           -13.6         yes
   8 x 10 / 9 um, met5, shield poly         17.7    5.9   1.12    678        1.50     0.00      2.79        25.4          3.99         23.6           -12.0         yes
   9 x 15 / 9 um, met5, shield none         14.2    6.9   1.41    848        1.62     0.15      2.86        24.4          4.00         22.8           -11.9         yes
   9 x 10 / 9 um, met5, shield poly         19.7    6.0   1.22    678        0.88     0.00      2.77        26.4          4.00         24.5           -15.3         yes
   9 x 12 / 6 um, met5, shield none         20.5    7.3   1.44    848        0.88     0.00      2.85        25.9          4.00         24.2           -16.8         yes
   7 x 10 / 6 um, met5, shield none         17.6    6.2   1.10    848        0.62     0.00      2.82        26.6          4.00         24.7           -14.9         yes
   9 x 12 / 9 um, met5, shield poly         17.3    6.5   1.32    848        1.12     0.00      2.80        25.3          4.00         23.5           -14.7         yes
   9 x 10 / 6 um, met5, shield poly         23.2    6.8   1.39    339        1.75     0.25      2.75        25.3          4.01         23.4           -14.2         yes
   8 x 8 / 9 um, met4 strap, shield poly    19.8    7.9   1.34    339        2.25     0.55      2.77        23.9          4.01         22.1           -14.1         yes
   9 x 10 / 3 um, met5, shield poly         27.5    7.6   1.85    509        2.00     0.00      2.79        24.9          4.01         23.3           -14.9         yes
   9 x 12 / 3 um, met4 strap, shield none   24.2    12.4  2.63    848        3.00     0.00      2.97        22.6          4.01         21.3           -13.2         yes
   6 x 8 / 6 um, met4 strap, shield none    15.8    7.7   1.20    509        1.75     0.70      2.82        24.2          4.01         22.5           -13.1         yes
   9 x 15 / 3 um, met4 strap, shield poly   20.1    12.8  2.83    848        3.50     0.20      2.90        21.7          4.01         20.4           -12.7         yes
   9 x 10 / 3 um, met4 strap, shield none   27.5    11.6  2.56    678        3.38     0.00      2.96        22.7          4.01         21.4           -13.1         yes
   8 x 12 / 9 um, met5, shield none         15.9    6.4   1.17    678        1.38     0.25      2.85        25.2          4.01         23.5           -12.1         yes
   6 x 8 / 9 um, met4 strap, shield none    14.2    7.1   1.01    678        1.75     0.55      2.84        24.1          4.02         22.5           -12.3         yes
   7 x 12 / 9 um, met4 strap, shield poly   14.1    9.4   1.41    848        2.25     0.55      2.84        22.9          4.02         21.4           -12.6         yes
   9 x 12 / 3 um, met5, shield poly         24.2    8.1   1.93    678        2.00     0.00      2.83        24.3          4.02         22.7           -14.3         yes
   7 x 10 / 6 um, met4 strap, shield none   17.6    9.4   1.47    339        2.00     0.85      2.83        23.6          4.02         22.0           -14.0         yes
   6 x 8 / 3 um, met4 strap, shield poly    17.8    8.5   1.74    509        2.25     0.55      2.81        23.6          4.02         22.0           -13.4         yes
   9 x 10 / 6 um, met5, shield poly         23.2    6.8   1.39    678        1.12     0.00      2.79        25.8          4.02         24.0           -16.4         yes
   7 x 15 / 3 um, met5, shield poly         15.6    7.8   1.69    848        2.00     0.20      2.85        23.6          4.02         22.0           -12.5         yes
   10 x 12 / 9 um, met5, shield none        18.4    6.6   1.36    848        0.62     0.00      2.86        26.5          4.02         24.6           -16.0         yes
   7 x 15 / 9 um, met4 strap, shield none   12.1    10.1  1.49    848        2.50     0.70      2.90        22.4          4.02         20.9           -12.1         yes
   10 x 12 / 6 um, met5, shield poly        22.3    7.5   1.60    339        1.88     0.35      2.77        24.7          4.02         22.9           -14.5         yes
   7 x 10 / 6 um, met5, shield poly         17.6    6.2   1.14    848        0.88     0.00      2.81        25.8          4.03         23.9           -14.9         yes
   9 x 15 / 6 um, met4 strap, shield none   16.9    11.5  2.03    339        2.38     0.90      2.89        22.9          4.03         21.4           -13.4         yes
   9 x 10 / 6 um, met5, shield none         23.2    6.8   1.35    678        0.62     0.00      2.85        27.1          4.03         25.2           -19.2         yes
   8 x 10 / 9 um, met5, shield none         17.7    5.9   1.08    678        1.25     0.00      2.86        26.0          4.03         24.3           -11.0         yes
   6 x 10 / 3 um, met5, shield poly         16.2    6.2   1.28    848        1.25     0.00      2.83        25.1          4.03         23.4           -12.6         yes
   8 x 8 / 6 um, met5, shield poly          23.0    5.7   1.18    509        0.62     0.00      2.78        27.5          4.03         25.4           -15.0         yes
   7 x 8 / 3 um, met5, shield poly          22.2    5.9   1.40    509        1.12     0.00      2.79        26.5          4.03         24.5           -13.9         yes
   9 x 10 / 9 um, met5, shield none         19.7    6.0   1.18    678        0.50     0.00      2.86        27.6          4.04         25.6           -13.7         yes
   8 x 12 / 3 um, met5, shield none         21.3    7.8   1.71    848        1.25     0.00      2.89        25.0          4.04         23.4           -15.7         yes
   6 x 8 / 9 um, met4 strap, shield poly    14.2    7.1   1.06    848        1.75     0.35      2.84        23.9          4.04         22.2           -12.5         yes
   8 x 10 / 3 um, met5, shield poly         23.8    7.2   1.67    339        1.75     0.30      2.78        25.0          4.04         23.2           -15.0         yes
   10 x 8 / 6 um, met5, shield poly         29.5    6.3   1.41    339        0.75     0.00      2.76        27.4          4.04         25.3           -17.6         yes
   6 x 12 / 3 um, met4 strap, shield poly   14.8    10.4  1.91    848        2.50     0.55      2.87        22.5          4.04         21.0           -12.5         yes
   9 x 12 / 6 um, met5, shield poly         20.5    7.3   1.49    848        1.38     0.00      2.83        24.8          4.04         23.1           -15.9         yes
   8 x 12 / 3 um, met5, shield none         21.3    7.8   1.71    339        1.50     0.45      2.85        25.2          4.04         23.3           -14.2         yes
   10 x 12 / 6 um, met5, shield none        22.3    7.5   1.55    339        1.12     0.40      2.87        26.0          4.05         24.1           -14.0         yes
   6 x 12 / 9 um, met4 strap, shield none   12.0    9.0   1.19    848        2.38     0.70      2.90        22.6          4.05         21.1           -12.2         yes
   7 x 12 / 9 um, met4 strap, shield none   14.1    9.4   1.34    509        2.12     0.95      2.88        23.2          4.05         21.7           -12.9         yes
   7 x 8 / 6 um, met4 strap, shield poly    19.4    8.3   1.43    339        2.25     0.65      2.80        23.6          4.05         21.9           -14.2         yes
   10 x 15 / 9 um, met4 strap, shield none  14.7    10.1  1.86    509        2.12     0.85      2.91        23.3          4.05         21.8           -12.9         yes
   6 x 10 / 6 um, met4 strap, shield none   14.5    8.8   1.28    509        2.12     0.90      2.87        23.3          4.05         21.7           -13.0         yes
   10 x 10 / 3 um, met5, shield poly        31.0    7.9   2.01    339        3.12     0.00      2.81        24.0          4.05         22.4           -14.9         yes
   7 x 12 / 9 um, met5, shield none         14.1    6.2   1.06    848        1.38     0.20      2.88        24.8          4.06         23.1           -11.8         yes
   10 x 10 / 9 um, met5, shield poly        21.2    6.1   1.31    678        0.75     0.00      2.81        26.5          4.06         24.5           -16.7         yes
   8 x 10 / 3 um, met5, shield none         23.8    7.2   1.63    339        1.12     0.35      2.85        26.1          4.06         24.1           -14.7         yes
   9 x 12 / 9 um, met4 strap, shield none   17.3    9.8   1.60    339        1.75     0.90      2.88        23.9          4.06         22.2           -13.8         yes
   10 x 15 / 3 um, met5, shield none        21.8    8.7   2.16    848        1.62     0.00      2.95        24.3          4.06         22.8           -14.4         yes
   8 x 8 / 3 um, met5, shield poly          26.7    6.4   1.59    509        1.00     0.00      2.80        26.5          4.06         24.6           -17.1         yes
   9 x 8 / 6 um, met5, shield poly          26.3    6.0   1.30    339        1.25     0.05      2.79        26.6          4.07         24.6           -13.6         yes
   9 x 15 / 9 um, met4 strap, shield none   14.2    10.2  1.75    509        2.38     0.90      2.92        22.9          4.07         21.4           -12.9         yes
   7 x 15 / 3 um, met4 strap, shield none   15.6    11.9  2.24    509        2.62     0.90      2.92        22.6          4.07         21.1           -13.0         yes
   7 x 10 / 9 um, met5, shield none         15.5    5.6   0.98    848        1.00     0.00      2.88        25.8          4.07         24.0           -11.9         yes
   8 x 15 / 9 um, met5, shield none         13.4    6.9   1.32    848        1.75     0.30      2.91        23.9          4.07         22.3           -12.0         yes
   9 x 10 / 9 um, met5, shield poly         19.7    6.0   1.22    509        1.38     0.20      2.81        25.6          4.07         23.8           -13.5         yes
   10 x 12 / 9 um, met5, shield poly        18.4    6.6   1.41    848        1.00     0.00      2.84        25.4          4.07         23.6           -15.3         yes
   7 x 12 / 6 um, met5, shield poly         15.9    6.7   1.22    678        1.75     0.35      2.85        24.3          4.07         22.6           -12.8         yes
   7 x 8 / 3 um, met5, shield none          22.2    5.9   1.37    509        1.00     0.00      2.86        26.9          4.07         25.0           -12.2         yes
   8 x 8 / 3 um, met5, shield none          26.7    6.4   1.56    509        0.50     0.00      2.85        27.9          4.07         25.8           -19.0         yes
   8 x 8 / 3 um, met5, shield poly          26.7    6.4   1.59    339        1.25     0.10      2.79        26.3          4.07         24.3           -15.2         yes
   7 x 10 / 3 um, met5, shield none         20.0    6.7   1.44    848        0.88     0.00      2.88        25.8          4.08         24.0           -16.9         yes
   6 x 10 / 3 um, met5, shield none         16.2    6.2   1.25    678        1.50     0.25      2.88        24.9          4.08         23.2           -12.2         yes
   10 x 10 / 6 um, met5, shield none        25.7    7.0   1.46    339        0.88     0.20      2.90        27.1          4.08         25.1           -13.7         yes
   10 x 12 / 9 um, met5, shield none        18.4    6.6   1.36    509        1.25     0.35      2.90        25.7          4.08         23.9           -12.8         yes
   8 x 12 / 9 um, met4 strap, shield poly   15.9    9.7   1.56    509        2.62     0.80      2.86        22.7          4.08         21.2           -13.3         yes
   6 x 10 / 9 um, met4 strap, shield none   13.0    8.1   1.10    678        2.00     0.80      2.90        23.4          4.08         21.8           -12.6         yes
   7 x 12 / 3 um, met4 strap, shield none   18.1    11.2  2.12    339        2.50     0.85      2.91        22.8          4.08         21.3           -13.5         yes
   6 x 10 / 6 um, met5, shield none         14.5    5.8   0.96    848        1.50     0.10      2.90        24.7          4.09         23.0           -11.4         yes
   7 x 8 / 3 um, met4 strap, shield poly    22.2    9.2   2.02    339        2.62     0.50      2.84        23.3          4.09         21.6           -14.3         yes
   10 x 10 / 9 um, met5, shield none        21.2    6.1   1.26    678        0.38     0.00      2.90        27.8          4.09         25.7           -17.0         yes
   9 x 15 / 3 um, met5, shield none         20.1    8.5   2.00    339        1.88     0.55      2.91        24.2          4.09         22.5           -14.1         yes
   7 x 12 / 3 um, met5, shield poly         18.1    7.3   1.56    509        1.88     0.45      2.85        24.3          4.10         22.5           -13.6         yes
   8 x 12 / 3 um, met5, shield poly         21.3    7.8   1.75    848        1.62     0.00      2.89        24.3          4.10         22.6           -14.7         yes
   9 x 8 / 3 um, met4 strap, shield none    31.2    10.5  2.49    509        3.88     0.00      3.00        22.8          4.10         21.4           -13.1         yes
   6 x 10 / 6 um, met4 strap, shield poly   14.5    8.8   1.33    678        2.12     0.75      2.88        23.2          4.10         21.6           -13.0         yes
   9 x 15 / 3 um, met4 strap, shield poly   20.1    12.8  2.83    678        3.50     0.45      2.94        21.8          4.10         20.4           -12.9         yes
   10 x 10 / 9 um, met5, shield none        21.2    6.1   1.26    509        1.00     0.10      2.92        26.9          4.10         25.0           -11.8         yes
   7 x 10 / 9 um, met5, shield poly         15.5    5.6   1.01    848        1.38     0.00      2.87        24.9          4.10         23.2           -12.1         yes
   10 x 15 / 6 um, met5, shield poly        18.0    7.7   1.76    509        2.25     0.45      2.87        23.7          4.11         22.0           -13.5         yes
   7 x 12 / 3 um, met4 strap, shield poly   18.1    11.2  2.19    509        2.62     0.75      2.90        22.8          4.11         21.2           -13.2         yes
   8 x 15 / 6 um, met5, shield none         15.5    7.6   1.46    509        1.88     0.65      2.92        24.0          4.11         22.3           -12.9         yes
   9 x 12 / 6 um, met5, shield none         20.5    7.3   1.44    339        1.62     0.50      2.91        24.9          4.11         23.1           -13.4         yes
   8 x 12 / 6 um, met4 strap, shield poly   18.4    10.8  1.81    339        3.12     0.80      2.87        22.2          4.11         20.7           -13.9         yes
   10 x 15 / 6 um, met4 strap, shield poly  18.0    11.5  2.27    509        2.88     0.75      2.91        22.5          4.11         20.9           -13.3         yes
   5 x 8 / 3 um, met4 strap, shield none    13.6    7.6   1.40    848        2.12     0.40      2.92        23.2          4.11         21.6           -12.3         yes
   8 x 10 / 9 um, met5, shield none         17.7    5.9   1.08    848        0.50     0.00      2.91        26.7          4.11         24.8           -15.7         yes
   7 x 12 / 6 um, met4 strap, shield poly   15.9    10.3  1.63    509        2.38     0.90      2.88        22.9          4.11         21.3           -13.3         yes
   8 x 12 / 3 um, met5, shield poly         21.3    7.8   1.75    339        2.00     0.45      2.85        24.2          4.12         22.4           -14.5         yes
   8 x 15 / 6 um, met4 strap, shield poly   15.5    11.4  1.97    678        2.62     0.75      2.92        22.5          4.12         21.0           -12.8         yes
   8 x 15 / 3 um, met4 strap, shield poly   18.0    12.5  2.60    848        3.38     0.35      2.97        21.6          4.12         20.2           -12.8         yes
   9 x 12 / 9 um, met5, shield none         17.3    6.5   1.27    509        1.38     0.45      2.92        25.2          4.12         23.4           -12.7         yes
   9 x 8 / 6 um, met5, shield poly          26.3    6.0   1.30    509        0.75     0.00      2.83        27.0          4.12         25.0           -18.6         yes
   7 x 15 / 6 um, met4 strap, shield none   13.8    11.0  1.70    509        2.75     1.05      2.95        22.2          4.12         20.7           -13.0         yes
   8 x 12 / 9 um, met5, shield poly         15.9    6.4   1.22    678        1.75     0.30      2.88        24.3          4.12         22.6           -12.7         yes
   6 x 12 / 6 um, met5, shield none         13.3    6.4   1.04    848        1.62     0.35      2.93        24.1          4.12         22.4           -11.9         yes
   10 x 12 / 9 um, met5, shield poly        18.4    6.6   1.41    509        1.75     0.35      2.86        24.6          4.13         22.8           -13.7         yes
   7 x 10 / 3 um, met5, shield poly         20.0    6.7   1.48    848        1.12     0.00      2.89        25.1          4.13         23.3           -15.8         yes
   10 x 15 / 9 um, met5, shield none        14.7    6.8   1.50    678        1.75     0.40      2.95        24.2          4.13         22.5           -12.3         yes
   8 x 15 / 3 um, met4 strap, shield none   18.0    12.5  2.50    339        3.12     0.80      2.97        22.1          4.13         20.6           -13.4         yes
   6 x 12 / 3 um, met5, shield poly         14.8    6.8   1.35    848        1.75     0.25      2.91        23.9          4.13         22.2           -12.5         yes
   6 x 15 / 3 um, met4 strap, shield none   13.0    11.2  1.96    848        2.38     0.80      2.98        22.4          4.14         20.9           -12.3         yes
   8 x 15 / 6 um, met5, shield poly         15.5    7.6   1.52    678        2.12     0.45      2.91        23.5          4.14         21.8           -13.0         yes
   7 x 8 / 6 um, met5, shield poly          19.4    5.4   1.05    678        0.62     0.00      2.87        26.8          4.14         24.8           -14.7         yes
   10 x 10 / 3 um, met4 strap, shield none  31.0    12.2  2.79    509        5.50     0.00      3.07        21.2          4.14         20.0           -13.2         yes
   9 x 10 / 9 um, met5, shield none         19.7    6.0   1.18    509        1.00     0.25      2.93        26.4          4.14         24.5           -12.8         yes
   8 x 10 / 6 um, met5, shield none         20.5    6.5   1.23    848        0.75     0.00      2.93        26.0          4.14         24.2           -18.1         yes
   9 x 15 / 6 um, met4 strap, shield poly   16.9    11.5  2.13    509        2.75     0.85      2.93        22.5          4.14         20.9           -13.3         yes
   8 x 10 / 9 um, met5, shield poly         17.7    5.9   1.12    848        0.88     0.00      2.89        25.7          4.14         23.8           -16.2         yes
   6 x 12 / 3 um, met5, shield none         14.8    6.8   1.32    678        1.62     0.50      2.93        24.3          4.14         22.5           -12.6         yes
   9 x 10 / 6 um, met5, shield none         23.2    6.8   1.35    339        1.00     0.35      2.92        26.4          4.14         24.4           -14.1         yes
   10 x 10 / 6 um, met4 strap, shield none  25.7    10.6  1.94    848        2.88     0.00      3.07        22.7          4.15         21.4           -13.4         yes
   9 x 12 / 6 um, met5, shield poly         20.5    7.3   1.49    339        1.88     0.50      2.86        24.3          4.15         22.5           -14.5         yes
   7 x 10 / 6 um, met5, shield none         17.6    6.2   1.10    509        1.25     0.45      2.92        25.5          4.15         23.6           -12.9         yes
   6 x 8 / 6 um, met4 strap, shield poly    15.8    7.7   1.24    509        2.25     0.75      2.89        23.3          4.15         21.6           -13.4         yes
   9 x 8 / 9 um, met5, shield poly          22.3    5.3   1.12    509        0.75     0.00      2.87        27.2          4.15         25.1           -14.0         yes
   9 x 8 / 3 um, met5, shield none          31.2    6.8   1.73    339        0.50     0.00      2.92        27.9          4.15         25.8           -18.5         yes
   7 x 10 / 9 um, met4 strap, shield poly   15.5    8.6   1.31    509        2.25     0.85      2.90        23.1          4.16         21.5           -13.5         yes
   7 x 15 / 6 um, met5, shield none         13.8    7.3   1.31    678        1.88     0.65      2.96        23.7          4.16         22.0           -12.7         yes
   9 x 8 / 3 um, met5, shield poly          31.2    6.8   1.77    339        1.75     0.00      2.86        25.6          4.16         23.7           -16.1         yes
   9 x 15 / 9 um, met5, shield none         14.2    6.9   1.41    678        1.75     0.50      2.97        24.0          4.16         22.4           -12.6         yes
   7 x 12 / 6 um, met4 strap, shield none   15.9    10.3  1.56    339        2.25     1.05      2.95        22.8          4.16         21.2           -13.7         yes
   8 x 8 / 3 um, met5, shield none          26.7    6.4   1.56    339        0.88     0.15      2.92        27.0          4.16         25.0           -14.1         yes
   8 x 15 / 3 um, met5, shield poly         18.0    8.2   1.89    509        2.25     0.50      2.92        23.5          4.16         21.8           -13.8         yes
   6 x 12 / 3 um, met4 strap, shield none   14.8    10.4  1.84    509        2.38     1.00      2.96        22.7          4.16         21.2           -13.2         yes
   10 x 12 / 6 um, met5, shield none        22.3    7.5   1.55    848        1.25     0.00      2.99        25.0          4.16         23.3           -15.3         yes
   10 x 15 / 9 um, met4 strap, shield poly  14.7    10.1  1.95    848        2.62     0.55      2.96        22.3          4.17         20.8           -12.8         yes
   6 x 8 / 3 um, met5, shield none          17.8    5.4   1.18    678        1.00     0.05      2.93        26.2          4.17         24.2           -12.1         yes
   8 x 12 / 9 um, met4 strap, shield none   15.9    9.7   1.48    339        2.12     1.00      2.95        23.1          4.17         21.4           -13.7         yes
   7 x 8 / 6 um, met5, shield none          19.4    5.4   1.02    678        0.50     0.00      2.93        27.4          4.17         25.4           -13.6         yes
   8 x 10 / 6 um, met5, shield poly         20.5    6.5   1.27    848        1.12     0.00      2.91        25.1          4.17         23.3           -16.9         yes
   8 x 8 / 6 um, met5, shield none          23.0    5.7   1.15    509        0.62     0.00      2.95        27.9          4.17         25.8           -12.1         yes
   6 x 12 / 6 um, met4 strap, shield poly   13.3    9.7   1.43    848        2.38     0.75      2.95        22.5          4.17         20.9           -12.5         yes
   6 x 15 / 6 um, met4 strap, shield none   11.7    10.5  1.50    848        2.50     0.90      3.00        22.1          4.17         20.7           -12.3         yes
   6 x 10 / 3 um, met5, shield poly         16.2    6.2   1.28    678        1.62     0.30      2.92        24.5          4.17         22.7           -12.8         yes
   7 x 12 / 6 um, met5, shield none         15.9    6.7   1.18    509        1.62     0.65      2.94        24.4          4.18         22.6           -13.2         yes
   10 x 15 / 3 um, met5, shield poly        21.8    8.7   2.22    848        2.38     0.00      2.99        23.1          4.18         21.6           -13.9         yes
   7 x 8 / 3 um, met5, shield none          22.2    5.9   1.37    678        0.50     0.00      2.93        27.0          4.18         25.0           -18.0         yes
   7 x 15 / 3 um, met4 strap, shield poly   15.6    11.9  2.33    848        2.75     0.65      2.99        22.0          4.18         20.5           -12.7         yes
   6 x 8 / 3 um, met5, shield poly          17.8    5.4   1.21    678        1.25     0.05      2.92        25.5          4.18         23.7           -12.7         yes
   7 x 12 / 9 um, met4 strap, shield poly   14.1    9.4   1.41    678        2.38     0.85      2.95        22.7          4.19         21.1           -12.9         yes
   7 x 10 / 9 um, met5, shield none         15.5    5.6   0.98    678        1.38     0.30      2.96        25.1          4.19         23.3           -11.9         yes
   8 x 12 / 3 um, met4 strap, shield poly   21.3    11.9  2.47    339        3.25     0.70      2.94        22.2          4.19         20.6           -13.5         yes
   6 x 10 / 9 um, met4 strap, shield poly   13.0    8.1   1.15    848        2.38     0.65      2.96        22.5          4.19         21.0           -12.5         yes
   10 x 8 / 9 um, met5, shield poly         24.4    5.5   1.21    509        0.50     0.00      2.88        27.5          4.19         25.3           -19.0         yes
   6 x 10 / 3 um, met4 strap, shield poly   16.2    9.6   1.82    509        2.62     0.85      2.95        22.6          4.20         21.0           -13.5         yes
   10 x 8 / 9 um, met4 strap, shield none   24.4    8.3   1.51    848        2.00     0.00      3.06        23.8          4.20         22.4           -13.9         yes
   8 x 15 / 6 um, met4 strap, shield none   15.5    11.4  1.88    339        2.62     1.05      3.00        22.3          4.20         20.8           -13.5         yes
   6 x 8 / 9 um, met4 strap, shield poly    14.2    7.1   1.06    678        2.12     0.65      2.94        23.3          4.20         21.6           -12.8         yes
   7 x 10 / 6 um, met5, shield poly         17.6    6.2   1.14    509        1.62     0.45      2.91        24.6          4.20         22.8           -13.6         yes
   7 x 15 / 3 um, met5, shield none         15.6    7.8   1.63    509        2.00     0.75      2.99        23.6          4.20         21.9           -13.3         yes
   9 x 10 / 9 um, met5, shield none         19.7    6.0   1.18    848        0.50     0.00      2.97        26.6          4.21         24.6           -18.4         yes
   10 x 10 / 6 um, met5, shield none        25.7    7.0   1.46    678        1.12     0.00      3.00        25.8          4.21         24.1           -15.7         yes
   9 x 15 / 6 um, met5, shield poly         16.9    7.7   1.64    509        2.12     0.60      2.94        23.6          4.21         21.9           -13.6         yes
   7 x 10 / 6 um, met4 strap, shield poly   17.6    9.4   1.52    339        2.62     0.90      2.92        22.6          4.21         20.9           -14.1         yes
   10 x 8 / 6 um, met4 strap, shield none   29.5    9.6   1.85    678        3.00     0.00      3.11        23.1          4.21         21.8           -12.8         yes
   7 x 8 / 3 um, met5, shield poly          22.2    5.9   1.40    678        0.88     0.00      2.92        26.0          4.21         24.1           -17.8         yes
   10 x 8 / 9 um, met4 strap, shield poly   24.4    8.3   1.58    848        2.50     0.00      3.01        23.0          4.21         21.6           -13.5         yes
   6 x 10 / 6 um, met5, shield poly         14.5    5.8   0.99    848        1.50     0.20      2.95        24.3          4.21         22.6           -12.4         yes
   9 x 8 / 6 um, met5, shield none          26.3    6.0   1.27    509        0.12     0.00      2.97        28.9          4.21         26.6           -19.5         yes
   6 x 15 / 3 um, met5, shield none         13.0    7.4   1.43    848        1.88     0.55      3.01        23.3          4.22         21.7           -12.3         yes
   10 x 10 / 6 um, met4 strap, shield poly  25.7    10.6  2.02    848        3.88     0.00      3.07        21.6          4.22         20.2           -13.1         yes
   10 x 12 / 3 um, met5, shield none        26.9    8.4   2.04    678        2.25     0.00      3.06        23.9          4.22         22.5           -13.9         yes
   8 x 10 / 9 um, met5, shield none         17.7    5.9   1.08    509        1.25     0.40      2.97        25.5          4.22         23.6           -12.9         yes
   7 x 15 / 9 um, met4 strap, shield none   12.1    10.1  1.49    678        2.38     1.05      3.03        22.4          4.22         20.9           -12.6         yes
   7 x 8 / 6 um, met5, shield poly          19.4    5.4   1.05    509        1.38     0.20      2.92        25.6          4.22         23.6           -12.7         yes
   10 x 12 / 6 um, met5, shield poly        22.3    7.5   1.60    848        1.88     0.00      2.98        23.8          4.22         22.2           -15.0         yes
   8 x 10 / 9 um, met4 strap, shield poly   17.7    8.9   1.45    339        2.25     0.85      2.92        23.1          4.22         21.4           -14.0         yes
   5 x 8 / 6 um, met4 strap, shield none    12.3    7.0   1.00    848        2.00     0.60      2.99        23.1          4.22         21.5           -12.3         yes
   7 x 15 / 3 um, met5, shield poly         15.6    7.8   1.69    678        2.12     0.55      2.98        23.3          4.22         21.6           -13.2         yes
   8 x 15 / 3 um, met4 strap, shield poly   18.0    12.5  2.60    678        3.50     0.60      3.03        21.5          4.22         20.1           -13.0         yes
   8 x 12 / 9 um, met5, shield none         15.9    6.4   1.17    509        1.62     0.60      2.98        24.4          4.22         22.7           -12.9         yes
   7 x 10 / 3 um, met4 strap, shield poly   20.0    10.4  2.11    339        2.88     0.75      2.95        22.5          4.22         20.8           -13.9         yes
   7 x 15 / 6 um, met4 strap, shield poly   13.8    11.0  1.78    848        2.75     0.80      3.01        21.9          4.23         20.4           -12.7         yes
   9 x 15 / 9 um, met4 strap, shield poly   14.2    10.2  1.85    848        2.75     0.65      3.01        22.0          4.23         20.5           -12.7         yes
   10 x 10 / 6 um, met5, shield poly        25.7    7.0   1.51    678        1.88     0.00      2.96        24.4          4.23         22.7           -14.6         yes
   8 x 15 / 9 um, met4 strap, shield none   13.4    10.3  1.64    509        2.25     1.10      3.02        22.7          4.23         21.2           -13.0         yes
   7 x 12 / 9 um, met5, shield none         14.1    6.2   1.06    678        1.62     0.55      2.99        24.2          4.23         22.4           -12.6         yes
   9 x 10 / 9 um, met5, shield poly         19.7    6.0   1.22    848        0.88     0.00      2.94        25.5          4.23         23.6           -17.2         yes
   10 x 12 / 9 um, met4 strap, shield poly  18.4    9.8   1.79    339        2.50     0.85      2.94        22.8          4.23         21.1           -13.8         yes
   7 x 12 / 9 um, met5, shield poly         14.1    6.2   1.10    848        1.75     0.30      2.97        23.8          4.23         22.1           -12.4         yes
   9 x 12 / 9 um, met5, shield poly         17.3    6.5   1.32    509        1.62     0.50      2.94        24.5          4.24         22.6           -13.8         yes
   6 x 12 / 6 um, met4 strap, shield none   13.3    9.7   1.37    509        2.25     1.15      3.01        22.7          4.24         21.1           -13.0         yes
   8 x 15 / 3 um, met5, shield none         18.0    8.2   1.83    339        2.12     0.70      3.01        23.5          4.25         21.8           -13.8         yes
   10 x 10 / 3 um, met5, shield none        31.0    7.9   1.97    509        2.25     0.00      3.06        24.6          4.25         23.0           -14.0         yes
   6 x 12 / 9 um, met4 strap, shield none   12.0    9.0   1.19    678        2.25     1.05      3.03        22.6          4.25         21.0           -12.7         yes
   8 x 15 / 9 um, met5, shield none         13.4    6.9   1.32    678        1.88     0.65      3.03        23.6          4.25         21.9           -12.6         yes
   6 x 8 / 6 um, met5, shield none          15.8    5.0   0.89    848        0.75     0.00      3.00        26.1          4.25         24.2           -12.5         yes
   8 x 10 / 9 um, met5, shield poly         17.7    5.9   1.12    509        1.50     0.40      2.94        24.9          4.25         23.0           -13.8         yes
   8 x 10 / 6 um, met5, shield poly         20.5    6.5   1.27    339        1.50     0.50      2.92        24.8          4.25         22.9           -14.8         yes
   6 x 8 / 3 um, met5, shield none          17.8    5.4   1.18    848        0.62     0.00      2.99        26.2          4.26         24.2           -16.4         yes
   8 x 8 / 3 um, met4 strap, shield none    26.7    9.9   2.24    848        3.00     0.00      3.12        22.5          4.26         21.1           -13.3         yes
   10 x 15 / 9 um, met5, shield poly        14.7    6.8   1.56    848        2.00     0.25      3.01        23.4          4.26         21.7           -12.8         yes
   8 x 8 / 6 um, met5, shield poly          23.0    5.7   1.18    678        0.75     0.00      2.94        26.3          4.26         24.3           -18.4         yes
   8 x 8 / 9 um, met5, shield poly          19.8    5.2   1.03    678        0.50     0.00      2.95        26.9          4.26         24.8           -16.6         yes
   9 x 15 / 3 um, met4 strap, shield poly   20.1    12.8  2.83    509        3.75     0.70      3.04        21.5          4.26         20.0           -13.3         yes
   6 x 12 / 3 um, met4 strap, shield poly   14.8    10.4  1.91    678        2.50     0.90      3.02        22.4          4.26         20.8           -13.1         yes
   6 x 8 / 9 um, met4 strap, shield none    14.2    7.1   1.01    509        2.00     0.90      3.00        23.4          4.26         21.7           -13.2         yes
   6 x 8 / 3 um, met4 strap, shield none    17.8    8.5   1.70    339        2.12     0.85      3.00        23.2          4.27         21.5           -14.2         yes
   7 x 10 / 3 um, met5, shield none         20.0    6.7   1.44    339        1.75     0.55      2.99        24.4          4.27         22.5           -14.0         yes
   6 x 8 / 6 um, met5, shield poly          15.8    5.0   0.91    848        0.88     0.00      2.99        25.7          4.28         23.7           -12.8         yes
   7 x 8 / 9 um, met4 strap, shield none    17.1    7.5   1.16    339        1.62     0.90      2.99        24.0          4.28         22.1           -14.2         yes
   8 x 12 / 6 um, met5, shield none         18.4    7.1   1.32    339        1.50     0.70      3.00        24.5          4.28         22.6           -14.1         yes
   7 x 15 / 6 um, met5, shield poly         13.8    7.3   1.37    848        2.12     0.50      3.02        22.9          4.28         21.3           -12.8         yes
   7 x 10 / 9 um, met4 strap, shield none   15.5    8.6   1.25    339        2.25     1.05      3.01        22.8          4.28         21.1           -13.8         yes
   8 x 10 / 6 um, met5, shield none         20.5    6.5   1.23    339        1.12     0.55      3.00        25.5          4.28         23.5           -14.4         yes
   8 x 8 / 9 um, met5, shield poly          19.8    5.2   1.03    509        1.12     0.15      2.96        26.0          4.28         24.0           -13.2         yes
   7 x 8 / 6 um, met5, shield none          19.4    5.4   1.02    509        1.12     0.25      3.01        26.1          4.28         24.1           -12.2         yes
   6 x 10 / 6 um, met5, shield none         14.5    5.8   0.96    678        1.38     0.50      3.01        24.6          4.28         22.8           -12.6         yes
   8 x 8 / 6 um, met5, shield none          23.0    5.7   1.15    678        0.38     0.00      3.01        27.4          4.28         25.4           -21.6         yes
   7 x 10 / 9 um, met5, shield poly         15.5    5.6   1.01    678        1.62     0.35      2.99        24.4          4.29         22.5           -12.8         yes
   7 x 15 / 9 um, met5, shield none         12.1    6.8   1.19    848        1.88     0.60      3.06        23.2          4.29         21.6           -12.2         yes
   5 x 10 / 3 um, met4 strap, shield none   12.5    8.6   1.47    848        2.25     0.75      3.06        22.5          4.29         20.9           -12.5         yes
   10 x 10 / 9 um, met5, shield poly        21.2    6.1   1.31    339        1.62     0.40      2.95        24.8          4.29         22.9           -14.4         yes
   6 x 8 / 3 um, met5, shield poly          17.8    5.4   1.21    848        0.75     0.00      2.99        25.8          4.29         23.8           -16.2         yes
   10 x 15 / 6 um, met5, shield none        18.0    7.7   1.69    339        1.75     0.75      3.04        23.9          4.29         22.1           -14.0         yes
   9 x 12 / 9 um, met4 strap, shield poly   17.3    9.8   1.68    339        2.62     0.95      2.99        22.4          4.30         20.8           -14.0         yes
   10 x 15 / 3 um, met5, shield poly        21.8    8.7   2.22    339        2.75     0.50      3.01        23.0          4.30         21.2           -14.3         yes
   8 x 10 / 3 um, met5, shield none         23.8    7.2   1.63    848        1.62     0.00      3.07        24.2          4.30         22.6           -14.9         yes
   9 x 15 / 9 um, met5, shield poly         14.2    6.9   1.47    848        2.00     0.35      3.03        23.2          4.30         21.6           -12.7         yes
   8 x 8 / 9 um, met5, shield none          19.8    5.2   1.00    678        0.25     0.00      3.03        27.9          4.30         25.7           -14.6         yes
   8 x 8 / 6 um, met5, shield poly          23.0    5.7   1.18    339        1.12     0.30      2.95        25.9          4.30         23.8           -15.1         yes
   9 x 15 / 3 um, met5, shield poly         20.1    8.5   2.06    339        2.62     0.60      3.01        22.9          4.30         21.2           -14.2         yes
   6 x 15 / 3 um, met4 strap, shield none   13.0    11.2  1.96    678        2.50     1.10      3.10        22.1          4.31         20.6           -12.7         yes
   7 x 15 / 3 um, met4 strap, shield poly   15.6    11.9  2.33    678        3.12     0.90      3.08        21.6          4.31         20.1           -13.1         yes
   10 x 8 / 6 um, met5, shield none         29.5    6.3   1.38    339        0.62     0.05      3.06        28.0          4.31         25.9           -14.1         yes
   6 x 12 / 6 um, met5, shield none         13.3    6.4   1.04    678        1.75     0.70      3.05        23.7          4.31         22.0           -12.6         yes
   5 x 8 / 3 um, met4 strap, shield none    13.6    7.6   1.40    678        2.12     0.75      3.05        23.0          4.31         21.4           -12.9         yes
   10 x 8 / 6 um, met4 strap, shield poly   29.5    9.6   1.92    678        4.50     0.00      3.13        21.5          4.31         20.1           -12.9         yes
   7 x 8 / 9 um, met5, shield poly          17.1    4.9   0.93    678        1.12     0.10      3.01        25.6          4.32         23.7           -12.5         yes
   7 x 8 / 9 um, met5, shield none          17.1    4.9   0.90    678        1.00     0.10      3.06        26.1          4.32         24.1           -11.5         yes
   10 x 8 / 6 um, met5, shield poly         29.5    6.3   1.41    509        1.62     0.00      3.00        25.3          4.32         23.5           -14.6         yes
   7 x 12 / 3 um, met5, shield none         18.1    7.3   1.52    339        1.88     0.75      3.04        23.7          4.33         21.9           -14.0         yes
   7 x 12 / 6 um, met5, shield poly         15.9    6.7   1.22    509        2.00     0.70      3.01        23.6          4.33         21.8           -13.7         yes
   6 x 10 / 9 um, met5, shield none         13.0    5.3   0.86    848        1.50     0.35      3.06        24.1          4.33         22.4           -12.0         yes
   9 x 8 / 9 um, met5, shield none          22.3    5.3   1.09    509        0.62     0.05      3.07        27.7          4.33         25.6           -11.8         yes
   6 x 10 / 6 um, met4 strap, shield poly   14.5    8.8   1.33    509        2.38     1.05      3.03        22.6          4.33         21.0           -13.4         yes
   5 x 8 / 3 um, met4 strap, shield poly    13.6    7.6   1.44    848        2.25     0.55      3.06        22.7          4.33         21.0           -12.7         yes
   10 x 8 / 9 um, met5, shield poly         24.4    5.5   1.21    339        0.88     0.20      2.97        26.5          4.34         24.3           -15.3         yes
   6 x 12 / 3 um, met5, shield poly         14.8    6.8   1.35    678        1.88     0.60      3.04        23.5          4.34         21.8           -13.2         yes
   9 x 8 / 6 um, met5, shield none          26.3    6.0   1.27    339        0.50     0.20      3.06        27.7          4.34         25.5           -14.5         yes
   10 x 10 / 9 um, met5, shield none        21.2    6.1   1.26    848        0.75     0.00      3.08        25.8          4.34         24.0           -17.9         yes
   10 x 15 / 9 um, met4 strap, shield poly  14.7    10.1  1.95    678        2.75     0.85      3.08        22.1          4.34         20.5           -13.1         yes
   10 x 12 / 3 um, met5, shield poly        26.9    8.4   2.09    678        3.38     0.00      3.11        22.4          4.34         20.9           -13.5         yes
   7 x 8 / 6 um, met5, shield none          19.4    5.4   1.02    848        0.38     0.00      3.05        26.7          4.34         24.6           -18.8         yes
   8 x 8 / 3 um, met4 strap, shield poly    26.7    9.9   2.30    848        3.88     0.00      3.15        21.4          4.34         20.1           -13.1         yes
   8 x 10 / 3 um, met5, shield poly         23.8    7.2   1.67    848        2.00     0.00      3.07        23.6          4.34         22.0           -14.5         yes
   6 x 8 / 6 um, met5, shield none          15.8    5.0   0.89    678        1.38     0.25      3.06        25.0          4.34         23.2           -11.7         yes
   6 x 15 / 6 um, met4 strap, shield none   11.7    10.5  1.50    678        2.62     1.20      3.11        21.9          4.34         20.4           -12.7         yes
   6 x 10 / 3 um, met5, shield none         16.2    6.2   1.25    509        1.50     0.65      3.04        24.4          4.35         22.6           -13.6         yes
   7 x 10 / 3 um, met5, shield poly         20.0    6.7   1.48    339        2.00     0.55      3.00        23.9          4.35         22.0           -14.7         yes
   9 x 8 / 9 um, met5, shield poly          22.3    5.3   1.12    678        0.50     0.00      3.00        26.7          4.35         24.6           -18.9         yes
   10 x 8 / 9 um, met5, shield none         24.4    5.5   1.18    509        0.25     0.00      3.09        28.7          4.35         26.4           -14.3         yes
   9 x 15 / 6 um, met5, shield none         16.9    7.7   1.58    339        1.88     0.85      3.08        23.5          4.35         21.8           -13.8         yes
   6 x 12 / 6 um, met4 strap, shield poly   13.3    9.7   1.43    678        2.62     1.05      3.07        22.1          4.35         20.5           -13.1         yes
   7 x 8 / 9 um, met5, shield none          17.1    4.9   0.90    848        0.38     0.00      3.07        26.8          4.35         24.7           -14.8         yes
   6 x 10 / 9 um, met4 strap, shield none   13.0    8.1   1.10    509        2.12     1.15      3.07        22.8          4.36         21.2           -13.4         yes
   6 x 12 / 6 um, met5, shield poly         13.3    6.4   1.08    848        1.88     0.50      3.06        23.3          4.36         21.6           -12.7         yes
   5 x 10 / 6 um, met4 strap, shield none   11.3    8.0   1.07    848        2.25     0.90      3.10        22.4          4.36         20.8           -12.5         yes
   10 x 10 / 9 um, met5, shield poly        21.2    6.1   1.31    848        1.12     0.00      3.05        24.9          4.36         23.0           -15.9         yes
   10 x 8 / 6 um, met5, shield none         29.5    6.3   1.38    509        0.50     0.00      3.10        27.7          4.36         25.7           -17.5         yes
   8 x 15 / 6 um, met4 strap, shield poly   15.5    11.4  1.97    509        2.88     1.05      3.09        21.9          4.36         20.4           -13.4         yes
   9 x 12 / 3 um, met5, shield none         24.2    8.1   1.88    848        2.25     0.00      3.17        23.3          4.36         21.8           -14.0         yes
   7 x 8 / 3 um, met5, shield poly          22.2    5.9   1.40    339        1.38     0.35      3.00        25.2          4.36         23.1           -15.0         yes
   8 x 15 / 9 um, met4 strap, shield poly   13.4    10.3  1.72    848        2.62     0.85      3.10        21.9          4.36         20.4           -12.8         yes
   7 x 8 / 6 um, met5, shield poly          19.4    5.4   1.05    848        0.62     0.00      3.03        25.9          4.36         23.8           -18.2         yes
   10 x 15 / 9 um, met5, shield none        14.7    6.8   1.50    509        2.00     0.75      3.10        23.4          4.37         21.8           -13.1         yes
   6 x 8 / 3 um, met5, shield none          17.8    5.4   1.18    509        1.38     0.40      3.06        25.1          4.37         23.2           -12.9         yes
   8 x 8 / 9 um, met5, shield none          19.8    5.2   1.00    509        0.88     0.20      3.09        26.6          4.37         24.6           -12.1         yes
   9 x 10 / 3 um, met5, shield none         27.5    7.6   1.80    678        2.25     0.00      3.15        23.9          4.37         22.3           -13.7         yes
   6 x 15 / 6 um, met5, shield none         11.7    7.0   1.16    848        2.00     0.75      3.12        22.8          4.37         21.2           -12.3         yes
   7 x 8 / 9 um, met5, shield poly          17.1    4.9   0.93    848        0.62     0.00      3.05        26.0          4.38         23.9           -15.8         yes
   9 x 12 / 3 um, met4 strap, shield poly   24.2    12.4  2.71    509        4.62     0.50      3.14        21.0          4.38         19.5           -13.0         yes
   9 x 8 / 6 um, met4 strap, shield none    26.3    9.2   1.71    848        3.00     0.00      3.23        22.4          4.38         21.1           -12.9         yes
   8 x 8 / 3 um, met5, shield none          26.7    6.4   1.56    678        1.38     0.00      3.10        25.2          4.38         23.5           -15.2         yes
   6 x 15 / 3 um, met5, shield none         13.0    7.4   1.43    678        2.25     0.85      3.12        22.7          4.38         21.1           -12.8         yes
   8 x 12 / 6 um, met5, shield poly         18.4    7.1   1.37    339        2.00     0.70      3.03        23.6          4.39         21.7           -14.6         yes
   7 x 8 / 3 um, met5, shield none          22.2    5.9   1.37    339        1.12     0.40      3.06        25.7          4.39         23.6           -14.8         yes
   9 x 8 / 9 um, met5, shield none          22.3    5.3   1.09    678        0.12     0.00      3.09        28.0          4.39         25.8           -20.4         yes
   10 x 10 / 9 um, met5, shield none        21.2    6.1   1.26    339        1.00     0.50      3.09        25.8          4.39         23.8           -14.3         yes
   7 x 8 / 9 um, met4 strap, shield poly    17.1    7.5   1.20    339        2.12     0.90      3.04        23.1          4.39         21.3           -14.3         yes
   10 x 8 / 3 um, met4 strap, shield none   35.6    11.0  2.73    339        6.38     0.00      3.25        20.8          4.39         19.5           -10.9         no
   6 x 12 / 9 um, met5, shield none         12.0    5.9   0.94    848        1.88     0.60      3.12        23.2          4.40         21.5           -12.3         yes
   9 x 10 / 6 um, met5, shield none         23.2    6.8   1.35    848        1.50     0.00      3.15        24.4          4.40         22.8           -14.9         yes
   8 x 15 / 3 um, met4 strap, shield poly   18.0    12.5  2.60    509        3.88     0.85      3.14        21.1          4.40         19.6           -13.5         yes
   9 x 15 / 9 um, met4 strap, shield poly   14.2    10.2  1.85    678        2.75     0.95      3.12        21.9          4.40         20.4           -13.0         yes
   6 x 12 / 3 um, met5, shield none         14.8    6.8   1.32    509        1.88     0.85      3.09        23.5          4.40         21.7           -13.5         yes
   9 x 8 / 6 um, met4 strap, shield poly    26.3    9.2   1.76    848        3.62     0.00      3.20        21.7          4.40         20.3           -13.0         yes
   6 x 10 / 3 um, met4 strap, shield none   16.2    9.6   1.77    339        2.25     1.10      3.10        22.6          4.40         20.9           -13.8         yes
   10 x 10 / 3 um, met5, shield poly        31.0    7.9   2.01    509        4.00     0.00      3.13        22.4          4.40         20.8           -13.4         yes
   7 x 15 / 6 um, met4 strap, shield poly   13.8    11.0  1.78    678        2.75     1.10      3.13        21.8          4.40         20.3           -13.0         yes
   6 x 8 / 9 um, met5, shield none          14.2    4.6   0.79    848        1.38     0.10      3.12        24.7          4.41         22.9           -11.2         yes
   9 x 15 / 9 um, met5, shield none         14.2    6.9   1.41    509        1.88     0.85      3.13        23.5          4.41         21.7           -13.3         yes
   6 x 8 / 3 um, met5, shield poly          17.8    5.4   1.21    509        1.50     0.40      3.06        24.7          4.41         22.8           -13.5         yes
   10 x 12 / 9 um, met5, shield none        18.4    6.6   1.36    339        1.62     0.70      3.11        24.2          4.41         22.4           -14.0         yes
   10 x 8 / 3 um, met5, shield none         35.6    7.1   1.90    339        1.75     0.00      3.14        25.7          4.41         23.9           -14.5         yes
   6 x 8 / 6 um, met4 strap, shield none    15.8    7.7   1.20    339        2.00     1.05      3.08        23.1          4.41         21.3           -14.2         yes
   6 x 10 / 9 um, met4 strap, shield poly   13.0    8.1   1.15    678        2.25     1.00      3.10        22.6          4.41         20.9           -13.0         yes
   8 x 8 / 6 um, met5, shield none          23.0    5.7   1.15    339        1.12     0.35      3.10        26.0          4.41         24.0           -13.2         yes
   6 x 10 / 6 um, met5, shield poly         14.5    5.8   0.99    678        1.62     0.55      3.08        24.0          4.41         22.1           -13.0         yes
   8 x 15 / 6 um, met5, shield poly         15.5    7.6   1.52    509        2.25     0.80      3.09        23.0          4.41         21.3           -13.8         yes
   9 x 10 / 6 um, met5, shield poly         23.2    6.8   1.39    848        1.88     0.00      3.12        23.7          4.42         22.0           -14.5         yes
   10 x 15 / 9 um, met4 strap, shield none  14.7    10.1  1.86    339        2.50     1.15      3.16        22.1          4.42         20.6           -13.5         yes
   6 x 8 / 6 um, met5, shield poly          15.8    5.0   0.91    678        1.25     0.30      3.08        25.0          4.42         23.0           -13.0         yes
   7 x 15 / 6 um, met5, shield none         13.8    7.3   1.31    509        2.00     1.00      3.13        23.1          4.42         21.4           -13.4         yes
   8 x 8 / 3 um, met5, shield poly          26.7    6.4   1.59    678        1.88     0.00      3.09        24.3          4.42         22.5           -14.6         yes
   9 x 12 / 3 um, met5, shield poly         24.2    8.1   1.93    848        2.75     0.00      3.17        22.5          4.42         21.0           -13.5         yes
   6 x 10 / 3 um, met5, shield poly         16.2    6.2   1.28    509        1.88     0.65      3.08        23.7          4.43         21.9           -13.6         yes
   9 x 10 / 9 um, met5, shield poly         19.7    6.0   1.22    339        1.75     0.55      3.04        24.2          4.43         22.3           -14.6         yes
   7 x 12 / 9 um, met4 strap, shield poly   14.1    9.4   1.41    509        2.75     1.15      3.11        22.0          4.43         20.4           -13.5         yes
   5 x 8 / 6 um, met4 strap, shield none    12.3    7.0   1.00    678        2.00     0.95      3.13        22.9          4.44         21.3           -12.9         yes
   8 x 12 / 9 um, met5, shield poly         15.9    6.4   1.22    509        1.75     0.70      3.08        23.8          4.44         22.0           -14.0         yes
   6 x 8 / 3 um, met4 strap, shield poly    17.8    8.5   1.74    339        2.38     0.90      3.09        22.7          4.44         20.9           -14.2         yes
   7 x 12 / 3 um, met4 strap, shield poly   18.1    11.2  2.19    339        3.25     1.00      3.12        21.6          4.44         20.0           -13.9         yes
   8 x 15 / 9 um, met5, shield poly         13.4    6.9   1.37    848        2.12     0.55      3.13        22.8          4.44         21.1           -13.0         yes
   7 x 12 / 9 um, met5, shield poly         14.1    6.2   1.10    678        1.88     0.65      3.10        23.4          4.44         21.7           -13.1         yes
   10 x 15 / 6 um, met4 strap, shield poly  18.0    11.5  2.27    339        3.50     1.00      3.14        21.3          4.44         19.8           -13.9         yes
   9 x 10 / 3 um, met5, shield poly         27.5    7.6   1.85    678        3.00     0.00      3.16        22.8          4.44         21.3           -13.5         yes
   9 x 10 / 9 um, met5, shield none         19.7    6.0   1.18    339        1.38     0.60      3.12        24.9          4.44         22.9           -13.9         yes
   9 x 15 / 9 um, met4 strap, shield none   14.2    10.2  1.75    339        2.88     1.20      3.18        21.6          4.45         20.1           -13.7         yes
   7 x 15 / 3 um, met4 strap, shield none   15.6    11.9  2.24    339        2.88     1.20      3.18        21.6          4.45         20.1           -13.4         yes
   7 x 10 / 9 um, met5, shield none         15.5    5.6   0.98    509        1.38     0.70      3.12        24.6          4.45         22.7           -13.4         yes
   7 x 15 / 6 um, met5, shield poly         13.8    7.3   1.37    678        2.50     0.80      3.14        22.4          4.45         20.7           -13.1         yes
   6 x 15 / 9 um, met4 strap, shield none   10.5    9.8   1.33    848        2.75     1.15      3.20        21.4          4.45         19.9           -12.5         yes
   5 x 8 / 9 um, met4 strap, shield none    11.2    6.4   0.86    848        2.25     0.80      3.16        22.4          4.45         20.8           -12.4         yes
   9 x 12 / 3 um, met4 strap, shield poly   24.2    12.4  2.71    678        5.12     0.35      3.23        20.3          4.45         19.0           -13.0         yes
   7 x 15 / 9 um, met4 strap, shield none   12.1    10.1  1.49    509        2.50     1.35      3.18        22.0          4.46         20.4           -13.0         yes
   7 x 12 / 6 um, met4 strap, shield poly   15.9    10.3  1.63    339        3.25     1.15      3.12        21.4          4.46         19.8           -14.1         yes
   5 x 8 / 6 um, met4 strap, shield poly    12.3    7.0   1.04    848        2.38     0.75      3.15        22.3          4.47         20.6           -12.7         yes
   10 x 15 / 9 um, met5, shield poly        14.7    6.8   1.56    678        2.00     0.60      3.14        23.2          4.47         21.5           -13.3         yes
   9 x 8 / 3 um, met5, shield none          31.2    6.8   1.73    509        2.00     0.00      3.19        24.8          4.47         23.1           -13.8         yes
   9 x 12 / 9 um, met5, shield none         17.3    6.5   1.27    339        1.75     0.80      3.14        23.8          4.47         21.9           -13.9         yes
   9 x 8 / 9 um, met5, shield poly          22.3    5.3   1.12    339        1.00     0.35      3.07        25.8          4.47         23.6           -15.2         yes
   5 x 10 / 3 um, met4 strap, shield none   12.5    8.6   1.47    678        2.50     1.05      3.18        22.1          4.47         20.5           -13.0         yes
   6 x 10 / 6 um, met4 strap, shield none   14.5    8.8   1.28    339        2.25     1.25      3.15        22.4          4.48         20.7           -13.9         yes
   7 x 12 / 9 um, met5, shield none         14.1    6.2   1.06    509        1.75     0.90      3.15        23.6          4.48         21.8           -13.3         yes
   9 x 15 / 6 um, met4 strap, shield poly   16.9    11.5  2.13    339        3.38     1.10      3.16        21.3          4.48         19.7           -13.9         yes
   7 x 12 / 9 um, met4 strap, shield none   14.1    9.4   1.34    339        2.25     1.30      3.17        22.3          4.48         20.6           -13.6         yes
   6 x 8 / 9 um, met4 strap, shield poly    14.2    7.1   1.06    509        2.25     1.00      3.12        22.7          4.48         21.0           -13.6         yes
   10 x 12 / 3 um, met4 strap, shield none  26.9    12.8  2.85    848        4.88     0.00      3.38        20.4          4.48         19.2           -12.7         yes
   5 x 10 / 3 um, met5, shield none         12.5    5.6   1.04    848        1.88     0.50      3.17        23.2          4.49         21.5           -12.3         yes
   6 x 8 / 9 um, met5, shield poly          14.2    4.6   0.81    848        1.38     0.15      3.15        24.4          4.49         22.5           -12.0         yes
   6 x 12 / 9 um, met4 strap, shield none   12.0    9.0   1.19    509        2.50     1.35      3.19        22.0          4.49         20.4           -13.2         yes
   5 x 8 / 3 um, met5, shield none          13.6    4.9   0.98    848        1.38     0.25      3.17        24.3          4.50         22.4           -12.3         yes
   10 x 8 / 9 um, met5, shield poly         24.4    5.5   1.21    678        1.00     0.00      3.12        25.5          4.50         23.6           -16.4         yes
   7 x 15 / 6 um, met4 strap, shield none   13.8    11.0  1.70    339        2.88     1.35      3.21        21.4          4.50         19.9           -13.6         yes
   7 x 8 / 3 um, met5, shield none          22.2    5.9   1.37    848        1.12     0.00      3.18        24.9          4.50         23.0           -16.3         yes
   7 x 15 / 9 um, met5, shield none         12.1    6.8   1.19    678        2.00     0.95      3.20        22.9          4.50         21.2           -12.9         yes
   8 x 8 / 9 um, met5, shield none          19.8    5.2   1.00    848        0.38     0.00      3.18        26.5          4.51         24.4           -20.7         yes
   7 x 15 / 3 um, met5, shield poly         15.6    7.8   1.69    509        2.25     0.90      3.17        22.8          4.51         21.0           -13.8         yes
   8 x 15 / 6 um, met5, shield none         15.5    7.6   1.46    339        2.12     1.00      3.18        22.8          4.51         21.1           -14.0         yes
   6 x 12 / 3 um, met4 strap, shield poly   14.8    10.4  1.91    509        2.62     1.20      3.18        22.0          4.51         20.4           -13.4         yes
   7 x 12 / 3 um, met5, shield poly         18.1    7.3   1.56    339        2.12     0.80      3.13        23.1          4.51         21.3           -14.5         yes
   7 x 10 / 6 um, met5, shield none         17.6    6.2   1.10    339        1.62     0.80      3.15        24.0          4.51         22.1           -14.1         yes
   5 x 12 / 3 um, met4 strap, shield none   11.5    9.4   1.54    848        2.62     1.05      3.23        21.6          4.51         20.1           -12.6         yes
   6 x 12 / 9 um, met4 strap, shield poly   12.0    9.0   1.25    848        2.50     1.05      3.20        21.8          4.51         20.2           -12.7         yes
   8 x 15 / 9 um, met5, shield none         13.4    6.9   1.32    509        2.00     1.00      3.20        23.0          4.52         21.3           -13.4         yes
   6 x 10 / 9 um, met5, shield poly         13.0    5.3   0.89    848        1.75     0.45      3.17        23.4          4.52         21.6           -12.5         yes
   9 x 8 / 6 um, met5, shield poly          26.3    6.0   1.30    678        1.75     0.00      3.16        24.4          4.52         22.6           -14.1         yes
   9 x 15 / 9 um, met5, shield poly         14.2    6.9   1.47    678        2.12     0.70      3.18        22.9          4.52         21.2           -13.4         yes
   10 x 12 / 9 um, met5, shield poly        18.4    6.6   1.41    339        2.00     0.70      3.12        23.5          4.52         21.6           -14.7         yes
   10 x 8 / 9 um, met5, shield none         24.4    5.5   1.18    678        0.38     0.00      3.20        27.2          4.52         25.1           -19.4         yes
   8 x 8 / 9 um, met5, shield poly          19.8    5.2   1.03    848        0.62     0.00      3.15        25.6          4.52         23.6           -18.4         yes
   10 x 15 / 6 um, met5, shield poly        18.0    7.7   1.76    339        2.50     0.80      3.15        22.6          4.52         20.8           -14.5         yes
   9 x 8 / 6 um, met5, shield none          26.3    6.0   1.27    678        1.12     0.00      3.22        25.6          4.53         23.8           -14.7         yes
   6 x 15 / 3 um, met5, shield poly         13.0    7.4   1.48    848        2.25     0.75      3.21        22.3          4.53         20.7           -12.9         yes
   6 x 10 / 9 um, met5, shield none         13.0    5.3   0.86    678        1.75     0.70      3.19        23.6          4.53         21.8           -12.7         yes
   8 x 15 / 3 um, met5, shield poly         18.0    8.2   1.89    339        2.62     0.80      3.18        22.4          4.53         20.7           -14.2         yes
   5 x 12 / 6 um, met4 strap, shield none   10.5    8.9   1.15    848        2.62     1.15      3.24        21.5          4.53         20.0           -12.5         yes
   6 x 10 / 6 um, met5, shield none         14.5    5.8   0.96    509        1.62     0.85      3.17        23.8          4.54         22.0           -13.5         yes
   8 x 12 / 9 um, met4 strap, shield poly   15.9    9.7   1.56    339        2.62     1.15      3.17        22.0          4.54         20.3           -13.9         yes
   9 x 8 / 3 um, met5, shield poly          31.2    6.8   1.77    509        3.00     0.00      3.19        23.3          4.54         21.7           -13.2         yes
   7 x 8 / 3 um, met5, shield poly          22.2    5.9   1.40    848        1.38     0.00      3.18        24.3          4.54         22.5           -15.6         yes
   5 x 10 / 6 um, met4 strap, shield none   11.3    8.0   1.07    678        2.38     1.20      3.22        22.1          4.54         20.5           -12.9         yes
   7 x 10 / 9 um, met5, shield poly         15.5    5.6   1.01    509        1.88     0.70      3.15        23.6          4.55         21.8           -13.5         yes
   7 x 10 / 9 um, met4 strap, shield poly   15.5    8.6   1.31    339        2.62     1.15      3.16        22.0          4.55         20.3           -14.2         yes
   10 x 8 / 9 um, met5, shield none         24.4    5.5   1.18    339        0.62     0.30      3.22        27.0          4.55         24.8           -13.7         yes
   7 x 15 / 3 um, met4 strap, shield poly   15.6    11.9  2.33    509        3.12     1.20      3.24        21.4          4.55         19.8           -13.4         yes
   8 x 15 / 9 um, met4 strap, shield poly   13.4    10.3  1.72    678        2.62     1.15      3.23        21.8          4.55         20.2           -13.0         yes
   7 x 8 / 9 um, met5, shield none          17.1    4.9   0.90    509        1.00     0.50      3.19        25.5          4.55         23.5           -13.1         yes
   6 x 12 / 3 um, met4 strap, shield none   14.8    10.4  1.84    339        2.62     1.30      3.23        21.8          4.56         20.1           -13.7         yes
   6 x 15 / 3 um, met4 strap, shield none   13.0    11.2  1.96    509        2.62     1.40      3.26        21.7          4.56         20.2           -13.1         yes
   9 x 10 / 3 um, met4 strap, shield none   27.5    11.6  2.56    848        4.62     0.00      3.42        20.7          4.56         19.4           -12.7         yes
   6 x 15 / 6 um, met5, shield none         11.7    7.0   1.16    678        2.38     1.05      3.24        22.2          4.56         20.6           -12.9         yes
   5 x 8 / 3 um, met4 strap, shield poly    13.6    7.6   1.44    678        2.25     0.90      3.21        22.5          4.56         20.8           -13.3         yes
   8 x 10 / 9 um, met5, shield none         17.7    5.9   1.08    339        1.62     0.75      3.19        24.0          4.56         22.1           -14.0         yes
   8 x 15 / 9 um, met4 strap, shield none   13.4    10.3  1.64    339        2.75     1.35      3.26        21.5          4.57         19.9           -13.6         yes
   7 x 12 / 6 um, met5, shield none         15.9    6.7   1.18    339        1.88     1.00      3.20        23.2          4.57         21.4           -14.3         yes
   9 x 12 / 3 um, met4 strap, shield poly   24.2    12.4  2.71    339        4.62     0.70      3.26        20.8          4.58         19.2           -13.0         yes
   9 x 15 / 6 um, met5, shield poly         16.9    7.7   1.64    339        2.75     0.90      3.20        22.1          4.58         20.4           -14.3         yes
   9 x 15 / 3 um, met4 strap, shield poly   20.1    12.8  2.83    339        4.00     0.95      3.26        20.8          4.58         19.3           -13.5         yes
   10 x 15 / 9 um, met4 strap, shield poly  14.7    10.1  1.95    509        2.88     1.15      3.24        21.7          4.58         20.1           -13.5         yes
   6 x 12 / 6 um, met5, shield poly         13.3    6.4   1.08    678        2.00     0.85      3.21        22.9          4.58         21.2           -13.4         yes
   5 x 10 / 9 um, met4 strap, shield none   10.4    7.5   0.93    848        2.38     1.10      3.26        21.9          4.59         20.3           -12.6         yes
   6 x 8 / 6 um, met4 strap, shield poly    15.8    7.7   1.24    339        2.25     1.10      3.18        22.5          4.59         20.7           -14.3         yes
   6 x 10 / 3 um, met4 strap, shield poly   16.2    9.6   1.82    339        3.00     1.15      3.22        21.5          4.59         19.9           -14.2         yes
   6 x 15 / 3 um, met4 strap, shield poly   13.0    11.2  2.04    848        2.88     1.15      3.28        21.2          4.59         19.7           -12.9         yes
   6 x 15 / 6 um, met4 strap, shield none   11.7    10.5  1.50    509        2.75     1.50      3.28        21.4          4.59         19.9           -13.2         yes
   5 x 10 / 3 um, met4 strap, shield poly   12.5    8.6   1.51    848        2.75     0.95      3.26        21.5          4.59         19.9           -12.9         yes
   9 x 12 / 9 um, met5, shield poly         17.3    6.5   1.32    339        2.38     0.80      3.18        22.8          4.59         21.0           -14.3         yes
   5 x 8 / 3 um, met4 strap, shield none    13.6    7.6   1.40    509        2.25     1.10      3.24        22.5          4.60         20.8           -13.6         yes
   7 x 8 / 9 um, met5, shield poly          17.1    4.9   0.93    509        1.12     0.50      3.18        25.1          4.60         23.0           -14.1         yes
   6 x 12 / 6 um, met4 strap, shield poly   13.3    9.7   1.43    509        2.75     1.35      3.24        21.6          4.60         20.0           -13.5         yes
   7 x 10 / 6 um, met5, shield poly         17.6    6.2   1.14    339        1.88     0.80      3.17        23.5          4.60         21.5           -14.7         yes
   8 x 12 / 9 um, met5, shield none         15.9    6.4   1.17    339        1.88     0.95      3.23        23.2          4.61         21.4           -14.1         yes
   6 x 8 / 6 um, met5, shield none          15.8    5.0   0.89    509        1.25     0.65      3.21        24.7          4.61         22.7           -13.4         yes
   6 x 12 / 9 um, met5, shield none         12.0    5.9   0.94    678        1.88     0.95      3.25        23.0          4.61         21.3           -12.9         yes
   5 x 8 / 3 um, met5, shield poly          13.6    4.9   1.00    848        1.62     0.30      3.24        23.7          4.61         21.8           -12.6         yes
   8 x 15 / 9 um, met5, shield poly         13.4    6.9   1.37    678        2.38     0.85      3.25        22.4          4.62         20.7           -13.3         yes
   6 x 8 / 9 um, met5, shield none          14.2    4.6   0.79    678        1.25     0.50      3.24        24.6          4.62         22.7           -12.6         yes
   9 x 8 / 9 um, met5, shield none          22.3    5.3   1.09    339        0.75     0.45      3.24        26.3          4.62         24.1           -14.7         yes
   6 x 12 / 3 um, met5, shield poly         14.8    6.8   1.35    509        2.00     0.95      3.22        23.0          4.62         21.2           -13.9         yes
   7 x 15 / 3 um, met5, shield none         15.6    7.8   1.63    339        2.12     1.10      3.27        22.6          4.63         20.8           -14.1         yes
   7 x 8 / 6 um, met5, shield poly          19.4    5.4   1.05    339        1.38     0.60      3.18        24.5          4.63         22.4           -15.0         yes
   5 x 12 / 3 um, met5, shield none         11.5    6.1   1.10    848        2.12     0.80      3.28        22.4          4.63         20.7           -12.7         yes
   6 x 15 / 9 um, met4 strap, shield none   10.5    9.8   1.33    678        2.75     1.45      3.32        21.3          4.64         19.8           -12.9         yes
   6 x 12 / 6 um, met4 strap, shield none   13.3    9.7   1.37    339        2.50     1.45      3.28        21.7          4.64         20.1           -13.6         yes
   8 x 8 / 6 um, met5, shield none          23.0    5.7   1.15    848        1.12     0.00      3.30        24.8          4.64         23.0           -14.8         yes
   7 x 8 / 6 um, met5, shield none          19.4    5.4   1.02    339        1.12     0.65      3.23        25.0          4.64         22.9           -14.7         yes
   6 x 12 / 6 um, met5, shield none         13.3    6.4   1.04    509        1.75     1.10      3.25        23.2          4.64         21.4           -13.7         yes
   8 x 8 / 6 um, met5, shield poly          23.0    5.7   1.18    848        1.50     0.00      3.26        24.0          4.65         22.3           -14.6         yes
   5 x 10 / 6 um, met5, shield none         11.3    5.2   0.81    848        2.00     0.70      3.28        22.7          4.65         21.0           -12.4         yes
   10 x 8 / 3 um, met5, shield poly         35.6    7.1   1.94    339        5.12     0.00      3.27        21.8          4.65         20.2           -13.8         yes
   9 x 15 / 9 um, met4 strap, shield poly   14.2    10.2  1.85    509        2.88     1.25      3.29        21.5          4.65         19.9           -13.4         yes
   10 x 10 / 3 um, met4 strap, shield none  31.0    12.2  2.79    678        6.38     0.00      3.51        19.6          4.65         18.5           -11.7         no
   8 x 10 / 9 um, met5, shield poly         17.7    5.9   1.12    339        1.75     0.75      3.20        23.7          4.65         21.7           -14.8         yes
   7 x 15 / 9 um, met4 strap, shield poly   12.1    10.1  1.57    848        2.75     1.20      3.31        21.3          4.66         19.7           -12.9         yes
   7 x 15 / 6 um, met4 strap, shield poly   13.8    11.0  1.78    509        2.88     1.40      3.30        21.4          4.66         19.8           -13.4         yes
   6 x 10 / 9 um, met4 strap, shield poly   13.0    8.1   1.15    509        2.50     1.30      3.27        22.0          4.67         20.3           -13.6         yes
   5 x 8 / 6 um, met5, shield none          12.3    4.5   0.75    848        1.62     0.45      3.29        23.5          4.67         21.7           -12.1         yes
   6 x 15 / 3 um, met5, shield none         13.0    7.4   1.43    509        2.25     1.20      3.30        22.3          4.67         20.7           -13.5         yes
   6 x 15 / 9 um, met5, shield none         10.5    6.5   1.06    848        2.38     1.00      3.32        21.9          4.67         20.3           -12.6         yes
   6 x 8 / 6 um, met5, shield poly          15.8    5.0   0.91    509        1.50     0.65      3.24        24.2          4.68         22.2           -13.8         yes
   5 x 8 / 9 um, met4 strap, shield none    11.2    6.4   0.86    678        2.12     1.15      3.31        22.4          4.68         20.7           -12.9         yes
   5 x 8 / 6 um, met4 strap, shield none    12.3    7.0   1.00    509        2.25     1.25      3.29        22.3          4.68         20.6           -13.4         yes
   8 x 8 / 9 um, met5, shield poly          19.8    5.2   1.03    339        1.12     0.55      3.22        25.0          4.69         22.8           -15.5         yes
   6 x 8 / 9 um, met4 strap, shield none    14.2    7.1   1.01    339        2.12     1.25      3.28        22.4          4.69         20.6           -14.2         yes
   6 x 10 / 6 um, met5, shield poly         14.5    5.8   0.99    509        1.88     0.90      3.26        23.2          4.69         21.4           -13.9         yes
   9 x 8 / 9 um, met5, shield none          22.3    5.3   1.09    848        0.75     0.00      3.33        25.5          4.70         23.5           -16.2         yes
   6 x 10 / 3 um, met5, shield none         16.2    6.2   1.25    339        2.12     0.95      3.28        22.8          4.70         21.0           -14.1         yes
   5 x 8 / 3 um, met5, shield none          13.6    4.9   0.98    678        1.62     0.60      3.30        23.7          4.70         21.8           -12.9         yes
   10 x 15 / 9 um, met5, shield poly        14.7    6.8   1.56    509        2.50     0.90      3.30        22.3          4.70         20.6           -13.8         yes
   5 x 12 / 3 um, met4 strap, shield none   11.5    9.4   1.54    678        2.62     1.35      3.36        21.5          4.70         20.0           -12.8         yes
   5 x 10 / 3 um, met5, shield none         12.5    5.6   1.04    678        2.00     0.85      3.31        22.8          4.71         21.1           -13.0         yes
   9 x 8 / 9 um, met5, shield poly          22.3    5.3   1.12    848        1.12     0.00      3.29        24.5          4.71         22.6           -15.2         yes
   5 x 8 / 6 um, met4 strap, shield poly    12.3    7.0   1.04    678        2.25     1.10      3.31        22.3          4.71         20.5           -13.2         yes
   6 x 15 / 3 um, met5, shield poly         13.0    7.4   1.48    678        2.50     1.05      3.33        21.9          4.71         20.3           -13.3         yes
   6 x 12 / 9 um, met4 strap, shield poly   12.0    9.0   1.25    678        2.62     1.35      3.33        21.6          4.71         19.9           -13.2         yes
   10 x 10 / 6 um, met5, shield poly        25.7    7.0   1.51    848        2.88     0.00      3.38        22.2          4.71         20.7           -13.0         yes
   8 x 15 / 6 um, met4 strap, shield poly   15.5    11.4  1.97    339        3.25     1.30      3.33        21.0          4.72         19.4           -13.8         yes
   6 x 12 / 9 um, met5, shield poly         12.0    5.9   0.98    848        2.00     0.80      3.32        22.6          4.72         20.8           -12.9         yes
   8 x 8 / 9 um, met5, shield none          19.8    5.2   1.00    339        1.00     0.60      3.29        25.3          4.72         23.1           -14.6         yes
   9 x 8 / 3 um, met4 strap, shield none    31.2    10.5  2.49    678        6.00     0.00      3.53        20.0          4.72         18.7           -12.9         yes
   5 x 10 / 3 um, met4 strap, shield none   12.5    8.6   1.47    509        2.62     1.35      3.35        21.7          4.72         20.1           -13.4         yes
   10 x 10 / 6 um, met5, shield none        25.7    7.0   1.46    848        2.62     0.00      3.44        22.6          4.72         21.1           -12.8         yes
   5 x 10 / 3 um, met5, shield poly         12.5    5.6   1.06    848        1.88     0.65      3.32        22.8          4.72         21.0           -13.0         yes
   5 x 10 / 6 um, met4 strap, shield poly   11.3    8.0   1.12    848        2.50     1.15      3.35        21.6          4.73         20.0           -12.8         yes
   5 x 12 / 6 um, met4 strap, shield none   10.5    8.9   1.15    678        2.62     1.45      3.37        21.5          4.73         19.9           -12.8         yes
   7 x 12 / 9 um, met5, shield poly         14.1    6.2   1.10    509        2.00     1.00      3.29        22.9          4.73         21.0           -13.8         yes
   9 x 10 / 3 um, met4 strap, shield poly   27.5    11.6  2.63    848        6.38     0.00      3.51        18.9          4.74         17.7           -10.6         no
   7 x 15 / 9 um, met5, shield poly         12.1    6.8   1.24    848        2.12     0.90      3.35        22.3          4.74         20.5           -13.0         yes
   7 x 15 / 9 um, met5, shield none         12.1    6.8   1.19    509        2.25     1.25      3.35        22.2          4.74         20.5           -13.4         yes
   6 x 10 / 9 um, met5, shield poly         13.0    5.3   0.89    678        1.88     0.80      3.31        23.1          4.74         21.2           -13.2         yes
   7 x 15 / 6 um, met5, shield poly         13.8    7.3   1.37    509        2.38     1.15      3.33        22.2          4.75         20.5           -13.8         yes
   6 x 15 / 6 um, met4 strap, shield poly   11.7    10.5  1.58    848        2.88     1.35      3.38        21.0          4.75         19.4           -12.9         yes
   6 x 8 / 9 um, met5, shield poly          14.2    4.6   0.81    678        1.38     0.55      3.31        24.1          4.75         22.1           -13.3         yes
   6 x 10 / 6 um, met4 strap, shield poly   14.5    8.8   1.33    339        2.75     1.35      3.32        21.5          4.75         19.8           -14.2         yes
   10 x 12 / 3 um, met5, shield none        26.9    8.4   2.04    848        3.50     0.00      3.51        21.6          4.75         20.2           -12.9         yes
   9 x 15 / 9 um, met5, shield poly         14.2    6.9   1.47    509        2.50     1.00      3.34        22.2          4.76         20.4           -13.9         yes
   8 x 15 / 9 um, met4 strap, shield poly   13.4    10.3  1.72    509        3.00     1.40      3.37        21.2          4.76         19.6           -13.5         yes
   6 x 10 / 9 um, met4 strap, shield none   13.0    8.1   1.10    339        2.38     1.45      3.35        21.8          4.76         20.1           -13.9         yes
   10 x 15 / 3 um, met4 strap, shield poly  21.8    13.1  3.05    509        4.75     0.85      3.44        20.1          4.76         18.7           -13.1         yes
   6 x 15 / 6 um, met5, shield poly         11.7    7.0   1.21    848        2.50     1.00      3.37        21.7          4.76         20.0           -13.0         yes
   5 x 12 / 9 um, met4 strap, shield none   9.6     8.3   1.01    848        2.88     1.35      3.40        21.0          4.77         19.4           -12.7         yes
   7 x 12 / 6 um, met5, shield poly         15.9    6.7   1.22    339        2.12     1.05      3.30        22.6          4.77         20.7           -14.6         yes
   10 x 15 / 3 um, met4 strap, shield poly  21.8    13.1  3.05    678        5.00     0.70      3.47        19.8          4.77         18.4           -13.0         yes
   6 x 12 / 3 um, met5, shield none         14.8    6.8   1.32    339        2.38     1.15      3.35        22.1          4.78         20.4           -14.1         yes
   10 x 15 / 9 um, met5, shield none        14.7    6.8   1.50    339        2.12     1.10      3.38        22.5          4.78         20.7           -14.1         yes
   5 x 10 / 9 um, met4 strap, shield none   10.4    7.5   0.93    678        2.50     1.40      3.39        21.6          4.78         20.0           -13.0         yes
   9 x 15 / 9 um, met5, shield none         14.2    6.9   1.41    339        2.38     1.15      3.38        22.1          4.78         20.4           -14.0         yes
   5 x 10 / 3 um, met4 strap, shield poly   12.5    8.6   1.51    678        2.75     1.25      3.39        21.4          4.79         19.8           -13.3         yes
   10 x 8 / 3 um, met4 strap, shield none   35.6    11.0  2.73    509        6.38     0.00      3.61        19.9          4.79         18.7           -9.3          no
   6 x 15 / 3 um, met4 strap, shield poly   13.0    11.2  2.04    678        2.75     1.45      3.42        21.3          4.79         19.7           -13.0         yes
   6 x 8 / 3 um, met5, shield none          17.8    5.4   1.18    339        1.38     0.80      3.32        24.1          4.80         22.0           -14.9         yes
   5 x 12 / 6 um, met5, shield none         10.5    5.8   0.88    848        2.12     1.00      3.40        22.2          4.80         20.4           -12.7         yes
   5 x 10 / 6 um, met4 strap, shield none   11.3    8.0   1.07    509        2.50     1.50      3.40        21.7          4.80         20.0           -13.3         yes
   6 x 10 / 9 um, met5, shield none         13.0    5.3   0.86    509        1.88     1.05      3.36        23.0          4.81         21.1           -13.4         yes
   8 x 15 / 3 um, met4 strap, shield poly   18.0    12.5  2.60    339        3.75     1.15      3.42        20.6          4.81         19.1           -13.5         yes
   7 x 15 / 9 um, met4 strap, shield poly   12.1    10.1  1.57    678        2.88     1.45      3.42        21.1          4.81         19.5           -13.2         yes
   9 x 8 / 3 um, met4 strap, shield poly    31.2    10.5  2.55    509        6.38     0.20      3.51        19.6          4.81         18.2           -9.9          no
   6 x 8 / 3 um, met5, shield poly          17.8    5.4   1.21    339        1.88     0.75      3.32        23.4          4.81         21.4           -14.5         yes
   8 x 15 / 6 um, met5, shield poly         15.5    7.6   1.52    339        2.62     1.10      3.36        21.8          4.81         20.1           -14.4         yes
   7 x 15 / 6 um, met5, shield none         13.8    7.3   1.31    339        2.25     1.30      3.39        22.1          4.81         20.3           -13.9         yes
   5 x 8 / 3 um, met4 strap, shield poly    13.6    7.6   1.44    509        2.50     1.20      3.38        21.9          4.81         20.2           -13.8         yes
   5 x 8 / 9 um, met4 strap, shield poly    11.2    6.4   0.89    848        2.25     1.05      3.39        21.9          4.81         20.2           -13.0         yes
   5 x 12 / 3 um, met5, shield none         11.5    6.1   1.10    678        2.38     1.10      3.41        22.0          4.82         20.3           -13.1         yes
   8 x 12 / 9 um, met5, shield poly         15.9    6.4   1.22    339        2.25     1.00      3.34        22.5          4.82         20.6           -14.7         yes
   7 x 15 / 9 um, met4 strap, shield none   12.1    10.1  1.49    339        3.00     1.60      3.44        20.8          4.82         19.2           -13.7         yes
   10 x 10 / 3 um, met5, shield none        31.0    7.9   1.97    678        4.00     0.00      3.56        21.7          4.82         20.2           -12.4         yes
   9 x 8 / 3 um, met4 strap, shield poly    31.2    10.5  2.55    678        6.38     0.00      3.58        19.3          4.83         18.0           -9.2          no
   6 x 12 / 6 um, met5, shield poly         13.3    6.4   1.08    509        2.25     1.15      3.37        22.3          4.83         20.5           -13.7         yes
   5 x 8 / 3 um, met5, shield poly          13.6    4.9   1.00    678        1.75     0.65      3.38        23.3          4.83         21.4           -13.3         yes
   10 x 12 / 3 um, met5, shield poly        26.9    8.4   2.09    848        4.50     0.00      3.53        20.5          4.83         19.1           -12.9         yes
   6 x 15 / 9 um, met4 strap, shield none   10.5    9.8   1.33    509        3.00     1.70      3.46        20.8          4.85         19.3           -13.2         yes
   5 x 8 / 6 um, met5, shield poly          12.3    4.5   0.77    848        1.62     0.55      3.40        23.2          4.85         21.3           -12.7         yes
   7 x 12 / 9 um, met4 strap, shield poly   14.1    9.4   1.41    339        2.88     1.45      3.40        21.2          4.85         19.5           -14.1         yes
   6 x 15 / 6 um, met5, shield none         11.7    7.0   1.16    509        2.25     1.40      3.43        22.0          4.86         20.3           -13.4         yes
   6 x 12 / 9 um, met5, shield none         12.0    5.9   0.94    509        2.25     1.25      3.41        22.2          4.86         20.4           -13.4         yes
   6 x 15 / 9 um, met5, shield none         10.5    6.5   1.06    678        2.50     1.30      3.45        21.6          4.86         20.0           -12.9         yes
   7 x 10 / 9 um, met5, shield none         15.5    5.6   0.98    339        1.62     1.05      3.38        23.3          4.86         21.3           -14.5         yes
   10 x 8 / 6 um, met5, shield poly         29.5    6.3   1.41    678        3.25     0.00      3.46        22.3          4.86         20.7           -12.4         yes
   6 x 10 / 3 um, met5, shield poly         16.2    6.2   1.28    339        2.12     1.00      3.37        22.6          4.87         20.7           -14.8         yes
   7 x 12 / 9 um, met5, shield none         14.1    6.2   1.06    339        2.38     1.20      3.40        22.0          4.87         20.2           -14.0         yes
   6 x 12 / 3 um, met4 strap, shield poly   14.8    10.4  1.91    339        3.12     1.45      3.44        20.9          4.87         19.2           -14.1         yes
   9 x 10 / 3 um, met4 strap, shield poly   27.5    11.6  2.63    678        6.38     0.30      3.58        19.1          4.88         17.8           -11.3         no
   5 x 10 / 6 um, met5, shield none         11.3    5.2   0.81    678        2.00     1.05      3.43        22.5          4.88         20.7           -13.0         yes
   5 x 8 / 6 um, met5, shield none          12.3    4.5   0.75    678        1.75     0.80      3.43        23.2          4.88         21.3           -12.8         yes
   6 x 8 / 9 um, met4 strap, shield poly    14.2    7.1   1.06    339        2.62     1.30      3.40        21.6          4.89         19.8           -14.3         yes
   8 x 8 / 3 um, met5, shield none          26.7    6.4   1.56    848        2.75     0.00      3.54        22.4          4.89         20.8           -12.7         yes
   10 x 8 / 6 um, met4 strap, shield none   29.5    9.6   1.85    848        4.75     0.00      3.69        20.5          4.89         19.2           -12.3         yes
   8 x 8 / 3 um, met5, shield poly          26.7    6.4   1.59    848        2.88     0.00      3.50        22.1          4.90         20.5           -12.7         yes
   10 x 8 / 6 um, met5, shield none         29.5    6.3   1.38    678        3.00     0.00      3.55        22.8          4.90         21.2           -11.7         yes
   5 x 10 / 3 um, met5, shield poly         12.5    5.6   1.06    678        2.25     0.95      3.44        22.2          4.91         20.5           -13.3         yes
   6 x 12 / 9 um, met5, shield poly         12.0    5.9   0.98    678        2.38     1.10      3.44        22.0          4.91         20.2           -13.3         yes
   8 x 15 / 9 um, met5, shield none         13.4    6.9   1.32    339        2.38     1.30      3.46        21.8          4.91         20.1           -14.0         yes
   6 x 12 / 9 um, met4 strap, shield none   12.0    9.0   1.19    339        2.62     1.65      3.48        21.2          4.91         19.5           -13.6         yes
   7 x 15 / 3 um, met5, shield poly         15.6    7.8   1.69    339        2.62     1.20      3.45        21.6          4.91         19.9           -14.5         yes
   5 x 12 / 3 um, met4 strap, shield none   11.5    9.4   1.54    509        3.00     1.60      3.50        20.9          4.92         19.3           -13.4         yes
   6 x 10 / 6 um, met5, shield none         14.5    5.8   0.96    339        2.25     1.15      3.42        22.2          4.92         20.4           -14.0         yes
   6 x 15 / 3 um, met4 strap, shield none   13.0    11.2  1.96    339        3.00     1.65      3.52        20.7          4.93         19.1           -13.6         yes
   8 x 15 / 9 um, met5, shield poly         13.4    6.9   1.37    509        2.50     1.20      3.46        21.9          4.93         20.1           -14.1         yes
   7 x 8 / 9 um, met5, shield none          17.1    4.9   0.90    339        1.38     0.85      3.43        24.0          4.93         21.9           -14.3         yes
   10 x 15 / 3 um, met4 strap, shield poly  21.8    13.1  3.05    339        5.12     1.00      3.54        19.6          4.93         18.2           -13.4         yes
   5 x 10 / 6 um, met4 strap, shield poly   11.3    8.0   1.12    678        2.62     1.45      3.49        21.4          4.94         19.7           -13.3         yes
   7 x 15 / 9 um, met5, shield poly         12.1    6.8   1.24    678        2.50     1.20      3.48        21.7          4.94         20.0           -13.6         yes
   6 x 8 / 9 um, met5, shield none          14.2    4.6   0.79    509        1.25     0.90      3.44        24.1          4.94         22.0           -13.9         yes
   5 x 10 / 9 um, met5, shield none         10.4    4.9   0.73    848        2.00     0.95      3.49        22.3          4.94         20.5           -12.7         yes
   5 x 8 / 9 um, met4 strap, shield none    11.2    6.4   0.86    509        2.38     1.45      3.48        21.8          4.94         20.1           -13.5         yes
   5 x 12 / 3 um, met5, shield poly         11.5    6.1   1.13    848        2.38     1.00      3.49        21.7          4.94         20.0           -13.3         yes
   9 x 10 / 3 um, met5, shield none         27.5    7.6   1.80    848        3.62     0.00      3.64        21.4          4.94         19.9           -12.4         yes
   5 x 12 / 6 um, met4 strap, shield none   10.5    8.9   1.15    509        3.00     1.70      3.52        20.8          4.95         19.2           -13.4         yes
   10 x 15 / 9 um, met4 strap, shield poly  14.7    10.1  1.95    339        3.38     1.40      3.50        20.6          4.95         19.0           -14.1         yes
   5 x 15 / 6 um, met4 strap, shield none   9.4     9.8   1.27    848        3.00     1.60      3.56        20.5          4.95         19.0           -12.7         yes
   10 x 8 / 9 um, met5, shield poly         24.4    5.5   1.21    848        2.12     0.00      3.50        23.0          4.95         21.2           -13.4         yes
   6 x 15 / 6 um, met4 strap, shield poly   11.7    10.5  1.58    678        2.75     1.65      3.53        21.0          4.96         19.4           -13.0         yes
   5 x 8 / 9 um, met5, shield none          11.2    4.2   0.67    848        1.62     0.70      3.49        23.1          4.96         21.2           -12.6         yes
   10 x 8 / 3 um, met5, shield none         35.6    7.1   1.90    509        4.38     0.00      3.63        21.9          4.96         20.4           -12.1         yes
   6 x 15 / 6 um, met5, shield poly         11.7    7.0   1.21    678        2.62     1.30      3.50        21.4          4.96         19.7           -13.4         yes
   5 x 12 / 9 um, met4 strap, shield none   9.6     8.3   1.01    678        2.75     1.65      3.54        21.0          4.96         19.4           -12.9         yes
   5 x 10 / 6 um, met5, shield poly         11.3    5.2   0.84    848        2.12     0.90      3.49        22.1          4.96         20.3           -13.2         yes
   5 x 12 / 3 um, met4 strap, shield poly   11.5    9.4   1.59    848        2.75     1.40      3.54        21.0          4.97         19.3           -12.9         yes
   6 x 15 / 3 um, met5, shield poly         13.0    7.4   1.48    509        2.75     1.35      3.50        21.4          4.97         19.7           -13.9         yes
   5 x 8 / 6 um, met4 strap, shield poly    12.3    7.0   1.04    509        2.50     1.40      3.48        21.7          4.97         19.9           -13.8         yes
   6 x 15 / 6 um, met4 strap, shield none   11.7    10.5  1.50    339        3.12     1.75      3.55        20.4          4.97         18.9           -13.8         yes
   10 x 8 / 6 um, met4 strap, shield poly   29.5    9.6   1.92    848        6.38     0.00      3.69        19.1          4.97         17.8           -12.5         no
   5 x 15 / 3 um, met4 strap, shield none   10.3    10.3  1.65    848        3.00     1.55      3.58        20.5          4.97         19.0           -12.8         yes
   5 x 15 / 3 um, met5, shield none         10.3    6.7   1.20    848        2.38     1.25      3.55        21.5          4.97         19.8           -12.8         yes
   10 x 8 / 9 um, met5, shield none         24.4    5.5   1.18    848        1.88     0.00      3.57        23.4          4.97         21.7           -12.8         yes
   9 x 10 / 3 um, met5, shield poly         27.5    7.6   1.85    848        4.25     0.00      3.62        20.7          4.98         19.2           -12.8         yes
   6 x 12 / 6 um, met4 strap, shield poly   13.3    9.7   1.43    339        3.25     1.60      3.51        20.5          4.98         18.9           -14.2         yes
   5 x 8 / 3 um, met5, shield none          13.6    4.9   0.98    509        1.75     0.95      3.48        23.1          4.99         21.2           -13.7         yes
   7 x 15 / 3 um, met4 strap, shield poly   15.6    11.9  2.33    339        3.25     1.50      3.55        20.6          4.99         19.0           -13.7         yes
   6 x 12 / 9 um, met4 strap, shield poly   12.0    9.0   1.25    509        2.75     1.65      3.52        21.1          4.99         19.5           -13.7         yes
   6 x 12 / 6 um, met5, shield none         13.3    6.4   1.04    339        2.38     1.35      3.49        21.8          4.99         20.0           -14.2         yes
   7 x 10 / 9 um, met5, shield poly         15.5    5.6   1.01    339        2.00     1.05      3.44        22.6          4.99         20.6           -14.6         yes
   5 x 12 / 6 um, met5, shield none         10.5    5.8   0.88    678        2.25     1.30      3.53        21.9          4.99         20.1           -13.1         yes
   5 x 10 / 9 um, met4 strap, shield none   10.4    7.5   0.93    509        2.88     1.65      3.54        21.0          5.00         19.3           -13.4         yes
   6 x 15 / 3 um, met4 strap, shield poly   13.0    11.2  2.04    509        3.00     1.70      3.57        20.8          5.01         19.2           -13.5         yes
   5 x 10 / 3 um, met5, shield none         12.5    5.6   1.04    509        2.12     1.20      3.51        22.3          5.01         20.5           -13.8         yes
   10 x 10 / 3 um, met5, shield poly        31.0    7.9   2.01    678        6.25     0.00      3.66        19.5          5.02         18.1           -13.1         yes
   5 x 10 / 9 um, met4 strap, shield poly   10.4    7.5   0.98    848        2.75     1.40      3.56        20.9          5.02         19.3           -13.0         yes
   6 x 8 / 6 um, met5, shield none          15.8    5.0   0.89    339        1.50     1.00      3.48        23.4          5.02         21.4           -14.5         yes
   5 x 8 / 3 um, met4 strap, shield none    13.6    7.6   1.40    339        2.50     1.40      3.53        21.5          5.02         19.7           -14.1         yes
   5 x 8 / 9 um, met4 strap, shield poly    11.2    6.4   0.89    678        2.50     1.35      3.53        21.5          5.02         19.8           -13.5         yes
   9 x 15 / 9 um, met4 strap, shield poly   14.2    10.2  1.85    339        3.38     1.50      3.56        20.5          5.03         18.8           -14.1         yes
   7 x 15 / 9 um, met4 strap, shield poly   12.1    10.1  1.57    509        3.25     1.70      3.57        20.5          5.03         18.9           -13.7         yes
   7 x 8 / 9 um, met5, shield poly          17.1    4.9   0.93    339        1.50     0.85      3.45        23.6          5.03         21.4           -15.4         yes
   6 x 12 / 3 um, met5, shield poly         14.8    6.8   1.35    339        2.50     1.25      3.51        21.7          5.03         19.9           -14.8         yes
   5 x 12 / 9 um, met5, shield none         9.6     5.5   0.80    848        2.38     1.20      3.57        21.5          5.03         19.8           -12.7         yes
   6 x 8 / 9 um, met5, shield poly          14.2    4.6   0.81    509        1.75     0.90      3.49        23.2          5.04         21.2           -14.1         yes
   7 x 15 / 6 um, met4 strap, shield poly   13.8    11.0  1.78    339        3.25     1.65      3.57        20.4          5.04         18.8           -14.0         yes
   6 x 10 / 9 um, met5, shield poly         13.0    5.3   0.89    509        2.12     1.15      3.51        22.3          5.05         20.5           -14.0         yes
   9 x 8 / 6 um, met5, shield poly          26.3    6.0   1.30    848        3.12     0.00      3.62        21.8          5.05         20.2           -12.5         yes
   9 x 8 / 3 um, met4 strap, shield poly    31.2    10.5  2.55    339        6.38     0.45      3.66        19.5          5.06         18.0           -10.3         no
   5 x 10 / 3 um, met4 strap, shield poly   12.5    8.6   1.51    509        2.88     1.55      3.58        21.0          5.06         19.4           -13.8         yes
   5 x 12 / 6 um, met4 strap, shield poly   10.5    8.9   1.21    848        2.88     1.55      3.60        20.7          5.06         19.1           -13.0         yes
   9 x 8 / 3 um, met5, shield none          31.2    6.8   1.73    678        4.00     0.00      3.72        21.5          5.08         20.0           -11.9         yes
   6 x 15 / 3 um, met5, shield none         13.0    7.4   1.43    339        2.50     1.50      3.59        21.3          5.09         19.6           -14.1         yes
   5 x 15 / 6 um, met5, shield none         9.4     6.4   0.98    848        2.62     1.40      3.63        21.0          5.09         19.4           -12.9         yes
   10 x 15 / 3 um, met4 strap, shield poly  21.8    13.1  3.05    848        5.50     0.70      3.73        18.9          5.09         17.5           -12.9         yes
   5 x 8 / 6 um, met5, shield poly          12.3    4.5   0.77    678        2.00     0.90      3.55        22.5          5.09         20.6           -13.4         yes
   5 x 10 / 3 um, met4 strap, shield none   12.5    8.6   1.47    339        3.12     1.60      3.61        20.5          5.10         18.9           -14.0         yes
   6 x 10 / 6 um, met5, shield poly         14.5    5.8   0.99    339        2.38     1.20      3.53        21.9          5.10         20.0           -14.5         yes
   6 x 10 / 9 um, met4 strap, shield poly   13.0    8.1   1.15    339        2.75     1.60      3.57        21.0          5.10         19.3           -14.3         yes
   5 x 8 / 6 um, met4 strap, shield none    12.3    7.0   1.00    339        2.50     1.55      3.58        21.3          5.11         19.5           -14.0         yes
   9 x 10 / 3 um, met4 strap, shield poly   27.5    11.6  2.63    509        6.38     0.60      3.72        19.2          5.11         17.7           -11.9         no
   5 x 15 / 6 um, met4 strap, shield none   9.4     9.8   1.27    678        3.12     1.85      3.67        20.4          5.11         18.8           -13.0         yes
   9 x 8 / 6 um, met5, shield none          26.3    6.0   1.27    848        3.25     0.00      3.72        21.7          5.12         20.2           -11.8         yes
   6 x 15 / 9 um, met5, shield none         10.5    6.5   1.06    509        2.62     1.60      3.63        21.2          5.12         19.5           -13.4         yes
   6 x 8 / 6 um, met5, shield poly          15.8    5.0   0.91    339        1.75     1.00      3.52        22.9          5.12         20.9           -14.9         yes
   6 x 15 / 6 um, met4 strap, shield poly   11.7    10.5  1.58    509        3.25     1.85      3.65        20.3          5.13         18.8           -13.7         yes
   5 x 12 / 3 um, met4 strap, shield poly   11.5    9.4   1.59    678        3.00     1.65      3.65        20.6          5.13         19.0           -13.4         yes
   5 x 15 / 3 um, met5, shield none         10.3    6.7   1.20    678        2.75     1.50      3.65        21.0          5.13         19.3           -13.2         yes
   5 x 15 / 3 um, met4 strap, shield none   10.3    10.3  1.65    678        3.00     1.80      3.69        20.5          5.13         18.9           -12.9         yes
   9 x 8 / 3 um, met5, shield poly          31.2    6.8   1.77    678        4.88     0.00      3.71        20.6          5.13         19.1           -12.4         yes
   5 x 8 / 3 um, met5, shield poly          13.6    4.9   1.00    509        2.25     1.00      3.57        22.3          5.13         20.4           -14.0         yes
   6 x 15 / 9 um, met4 strap, shield poly   10.5    9.8   1.40    848        3.00     1.70      3.67        20.4          5.14         18.8           -13.1         yes
   5 x 12 / 3 um, met5, shield none         11.5    6.1   1.10    509        2.38     1.45      3.62        21.6          5.14         19.9           -13.8         yes
   5 x 10 / 9 um, met5, shield none         10.4    4.9   0.73    678        2.25     1.25      3.62        21.8          5.14         20.0           -13.1         yes
   8 x 15 / 9 um, met4 strap, shield poly   13.4    10.3  1.72    339        3.38     1.65      3.64        20.2          5.14         18.6           -14.1         yes
   5 x 12 / 3 um, met5, shield poly         11.5    6.1   1.13    678        2.62     1.30      3.63        21.3          5.15         19.6           -13.7         yes
   7 x 12 / 9 um, met5, shield poly         14.1    6.2   1.10    339        2.50     1.30      3.58        21.6          5.15         19.7           -14.6         yes
   5 x 10 / 6 um, met4 strap, shield poly   11.3    8.0   1.12    509        2.88     1.70      3.64        20.9          5.15         19.2           -13.7         yes
   10 x 10 / 3 um, met4 strap, shield none  31.0    12.2  2.79    848        6.38     0.00      3.94        18.8          5.15         17.5           -9.8          no
   10 x 8 / 3 um, met5, shield poly         35.6    7.1   1.94    509        6.38     0.00      3.74        19.8          5.16         18.3           -11.3         no
   7 x 15 / 9 um, met5, shield none         12.1    6.8   1.19    339        2.50     1.55      3.64        21.2          5.16         19.5           -14.0         yes
   5 x 10 / 6 um, met5, shield poly         11.3    5.2   0.84    678        2.38     1.20      3.62        21.7          5.16         19.9           -13.5         yes
   5 x 8 / 9 um, met5, shield poly          11.2    4.2   0.69    848        2.00     0.80      3.62        22.2          5.17         20.3           -12.9         yes
   6 x 15 / 9 um, met5, shield poly         10.5    6.5   1.11    848        2.62     1.35      3.66        21.0          5.17         19.3           -13.2         yes
   9 x 15 / 9 um, met5, shield poly         14.2    6.9   1.47    339        3.00     1.30      3.63        20.9          5.18         19.2           -14.7         yes
   5 x 15 / 9 um, met4 strap, shield none   8.7     9.2   1.14    848        3.25     1.80      3.72        20.0          5.18         18.5           -12.9         yes
   7 x 15 / 6 um, met5, shield poly         13.8    7.3   1.37    339        2.88     1.45      3.63        20.9          5.18         19.2           -14.8         yes
   5 x 12 / 6 um, met5, shield poly         10.5    5.8   0.91    848        2.50     1.25      3.65        21.2          5.18         19.5           -13.4         yes
   10 x 15 / 9 um, met5, shield poly        14.7    6.8   1.56    339        2.88     1.25      3.63        21.1          5.18         19.3           -15.2         yes
   5 x 10 / 6 um, met4 strap, shield none   11.3    8.0   1.07    339        2.88     1.75      3.66        20.6          5.19         19.0           -13.9         yes
   5 x 8 / 6 um, met5, shield none          12.3    4.5   0.75    509        1.88     1.15      3.62        22.6          5.19         20.7           -13.5         yes
   5 x 12 / 9 um, met4 strap, shield none   9.6     8.3   1.01    509        3.00     1.90      3.70        20.5          5.19         18.9           -13.4         yes
   5 x 10 / 6 um, met5, shield none         11.3    5.2   0.81    509        2.12     1.40      3.64        22.0          5.21         20.1           -13.8         yes
   5 x 8 / 9 um, met5, shield none          11.2    4.2   0.67    678        1.88     1.05      3.65        22.5          5.21         20.6           -13.3         yes
   7 x 15 / 9 um, met5, shield poly         12.1    6.8   1.24    509        2.88     1.50      3.66        21.0          5.21         19.3           -14.3         yes
   5 x 12 / 6 um, met4 strap, shield poly   10.5    8.9   1.21    678        3.00     1.80      3.72        20.5          5.23         18.9           -13.4         yes
   6 x 15 / 6 um, met5, shield none         11.7    7.0   1.16    339        2.75     1.65      3.69        20.8          5.23         19.1           -14.0         yes
   5 x 10 / 3 um, met5, shield poly         12.5    5.6   1.06    509        2.62     1.30      3.66        21.4          5.23         19.6           -14.3         yes
   6 x 15 / 9 um, met4 strap, shield none   10.5    9.8   1.33    339        3.12     1.95      3.74        20.1          5.23         18.5           -13.5         yes
   6 x 15 / 6 um, met5, shield poly         11.7    7.0   1.21    509        2.88     1.60      3.69        20.9          5.23         19.2           -14.0         yes
   5 x 10 / 9 um, met4 strap, shield poly   10.4    7.5   0.98    678        2.88     1.70      3.71        20.7          5.24         19.0           -13.5         yes
   6 x 12 / 9 um, met5, shield poly         12.0    5.9   0.98    509        2.62     1.45      3.66        21.3          5.24         19.5           -14.3         yes
   5 x 12 / 9 um, met5, shield none         9.6     5.5   0.80    678        2.50     1.50      3.71        21.3          5.24         19.5           -13.2         yes
   5 x 15 / 6 um, met5, shield none         9.4     6.4   0.98    678        2.88     1.65      3.74        20.7          5.25         19.0           -13.2         yes
   10 x 12 / 3 um, met4 strap, shield poly  26.9    12.8  2.94    848        6.38     0.35      3.91        18.3          5.25         17.0           -9.3          no
   5 x 8 / 3 um, met4 strap, shield poly    13.6    7.6   1.44    339        3.00     1.50      3.69        20.7          5.25         19.0           -14.8         yes
   9 x 12 / 3 um, met4 strap, shield poly   24.2    12.4  2.71    848        6.38     0.55      3.87        18.4          5.26         17.0           -12.7         no
   6 x 12 / 6 um, met5, shield poly         13.3    6.4   1.08    339        2.62     1.45      3.66        21.2          5.26         19.3           -14.5         yes
   5 x 12 / 6 um, met5, shield none         10.5    5.8   0.88    509        2.50     1.60      3.71        21.3          5.27         19.5           -13.7         yes
   5 x 10 / 9 um, met5, shield poly         10.4    4.9   0.76    848        2.50     1.15      3.71        21.2          5.27         19.5           -13.2         yes
   10 x 10 / 3 um, met4 strap, shield poly  31.0    12.2  2.87    848        6.38     0.05      3.98        18.2          5.28         16.9           -7.2          no
   6 x 10 / 9 um, met5, shield none         13.0    5.3   0.86    339        2.00     1.40      3.67        22.0          5.28         20.0           -14.5         yes
   6 x 12 / 9 um, met5, shield none         12.0    5.9   0.94    339        2.50     1.55      3.70        21.2          5.28         19.4           -14.1         yes
   9 x 8 / 3 um, met4 strap, shield none    31.2    10.5  2.49    848        6.38     0.00      4.02        18.8          5.29         17.5           -10.5         no
   9 x 8 / 3 um, met4 strap, shield poly    31.2    10.5  2.55    848        6.38     0.00      3.98        18.4          5.29         17.1           -8.2          no
   8 x 15 / 9 um, met5, shield poly         13.4    6.9   1.37    339        3.00     1.45      3.72        20.7          5.29         19.0           -14.6         yes
   5 x 15 / 6 um, met4 strap, shield none   9.4     9.8   1.27    509        3.50     2.05      3.80        19.8          5.30         18.3           -13.5         yes
   5 x 8 / 9 um, met4 strap, shield poly    11.2    6.4   0.89    509        2.75     1.65      3.72        21.0          5.30         19.2           -14.2         yes
   5 x 15 / 3 um, met4 strap, shield none   10.3    10.3  1.65    509        3.38     2.00      3.81        19.9          5.30         18.4           -13.4         yes
   6 x 15 / 9 um, met4 strap, shield poly   10.5    9.8   1.40    678        3.00     1.95      3.79        20.4          5.31         18.7           -13.2         yes
   10 x 8 / 3 um, met4 strap, shield none   35.6    11.0  2.73    678        6.38     0.00      4.07        18.9          5.31         17.7           -7.9          no
   5 x 12 / 3 um, met4 strap, shield none   11.5    9.4   1.54    339        3.25     1.85      3.78        20.0          5.31         18.4           -13.9         yes
   9 x 10 / 3 um, met4 strap, shield poly   27.5    11.6  2.63    339        6.38     0.80      3.83        19.0          5.31         17.5           -12.3         no
   6 x 12 / 9 um, met4 strap, shield poly   12.0    9.0   1.25    339        3.25     1.85      3.76        20.1          5.32         18.4           -14.2         yes
   5 x 8 / 9 um, met4 strap, shield none    11.2    6.4   0.86    339        2.88     1.70      3.74        20.6          5.32         18.9           -14.0         yes
   10 x 10 / 3 um, met4 strap, shield poly  31.0    12.2  2.87    678        6.38     0.30      3.99        18.5          5.33         17.2           -7.6          no
   6 x 8 / 9 um, met5, shield none          14.2    4.6   0.79    339        1.75     1.20      3.69        22.6          5.33         20.5           -14.5         yes
   5 x 12 / 6 um, met5, shield poly         10.5    5.8   0.91    678        2.75     1.50      3.76        20.9          5.34         19.2           -13.5         yes
   5 x 12 / 6 um, met4 strap, shield none   10.5    8.9   1.15    339        3.12     1.95      3.80        20.1          5.34         18.5           -13.7         yes
   5 x 15 / 9 um, met4 strap, shield none   8.7     9.2   1.14    678        3.12     2.05      3.84        20.1          5.34         18.5           -12.9         yes
   6 x 15 / 3 um, met4 strap, shield poly   13.0    11.2  2.04    339        3.50     1.90      3.81        19.7          5.34         18.2           -14.1         yes
   5 x 8 / 6 um, met4 strap, shield poly    12.3    7.0   1.04    339        3.00     1.65      3.75        20.5          5.35         18.8           -14.4         yes
   5 x 12 / 3 um, met4 strap, shield poly   11.5    9.4   1.59    509        3.25     1.90      3.81        20.2          5.35         18.6           -13.9         yes
   5 x 15 / 9 um, met5, shield none         8.7     6.1   0.91    848        2.75     1.65      3.83        20.6          5.37         18.9           -13.0         yes
   6 x 15 / 9 um, met5, shield poly         10.5    6.5   1.11    678        2.88     1.65      3.81        20.6          5.39         18.9           -13.7         yes
   5 x 15 / 3 um, met5, shield poly         10.3    6.7   1.24    848        3.00     1.55      3.84        20.3          5.39         18.6           -13.5         yes
   5 x 10 / 9 um, met4 strap, shield none   10.4    7.5   0.93    339        3.12     1.90      3.82        20.1          5.39         18.4           -13.9         yes
   5 x 12 / 9 um, met4 strap, shield poly   9.6     8.3   1.07    848        3.00     1.85      3.85        20.2          5.40         18.5           -13.2         yes
   5 x 15 / 3 um, met5, shield none         10.3    6.7   1.20    509        2.88     1.80      3.85        20.6          5.41         18.9           -13.8         yes
   5 x 15 / 9 um, met4 strap, shield none   8.7     9.2   1.14    509        3.62     2.15      3.89        19.5          5.41         18.0           -13.1         no
   6 x 15 / 3 um, met5, shield poly         13.0    7.4   1.48    339        3.12     1.65      3.82        20.3          5.41         18.6           -14.9         yes
   10 x 12 / 3 um, met4 strap, shield poly  26.9    12.8  2.94    678        6.38     0.65      4.02        18.4          5.42         17.0           -9.8          no
   5 x 8 / 6 um, met5, shield poly          12.3    4.5   0.77    509        2.38     1.25      3.76        21.7          5.42         19.8           -14.1         yes
   5 x 12 / 3 um, met5, shield poly         11.5    6.1   1.13    509        3.00     1.60      3.82        20.6          5.42         18.9           -14.3         yes
   7 x 15 / 9 um, met4 strap, shield poly   12.1    10.1  1.57    339        3.38     1.95      3.86        19.8          5.43         18.2           -14.1         yes
   5 x 8 / 9 um, met5, shield poly          11.2    4.2   0.69    678        2.38     1.15      3.79        21.6          5.43         19.7           -13.4         yes
   5 x 10 / 6 um, met5, shield poly         11.3    5.2   0.84    509        2.75     1.50      3.80        21.0          5.44         19.2           -14.0         yes
   5 x 10 / 3 um, met5, shield none         12.5    5.6   1.04    339        2.50     1.50      3.81        21.1          5.44         19.3           -14.6         yes
   6 x 8 / 9 um, met5, shield poly          14.2    4.6   0.81    339        2.25     1.20      3.76        21.8          5.45         19.8           -14.4         yes
   5 x 10 / 3 um, met4 strap, shield poly   12.5    8.6   1.51    339        3.38     1.80      3.86        19.9          5.45         18.3           -14.6         yes
   10 x 10 / 3 um, met4 strap, shield poly  31.0    12.2  2.87    509        6.38     0.55      4.05        18.6          5.46         17.2           -8.0          no
   5 x 15 / 6 um, met4 strap, shield poly   9.4     9.8   1.34    509        3.62     2.15      3.93        19.4          5.46         17.9           -11.7         no
   5 x 12 / 6 um, met4 strap, shield poly   10.5    8.9   1.21    509        3.25     2.05      3.89        20.0          5.46         18.4           -13.9         yes
   5 x 8 / 9 um, met5, shield none          11.2    4.2   0.67    509        2.12     1.35      3.82        21.9          5.47         19.9           -13.6         yes
   5 x 15 / 9 um, met4 strap, shield poly   8.7     9.2   1.20    509        3.62     2.15      3.96        19.4          5.47         17.9           -10.7         no
   5 x 8 / 3 um, met5, shield none          13.6    4.9   0.98    339        2.25     1.30      3.80        21.7          5.47         19.7           -15.0         yes
   5 x 10 / 9 um, met4 strap, shield poly   10.4    7.5   0.98    509        3.12     1.95      3.87        20.2          5.47         18.6           -14.0         yes
   6 x 15 / 6 um, met4 strap, shield poly   11.7    10.5  1.58    339        3.62     2.05      3.90        19.5          5.47         17.9           -14.2         yes
   5 x 10 / 9 um, met5, shield none         10.4    4.9   0.73    509        2.38     1.60      3.84        21.3          5.48         19.5           -13.9         yes
   5 x 12 / 9 um, met5, shield poly         9.6     5.5   0.83    848        2.75     1.50      3.87        20.6          5.48         18.8           -13.3         yes
   6 x 10 / 9 um, met5, shield poly         13.0    5.3   0.89    339        2.62     1.45      3.81        21.0          5.49         19.1           -14.8         yes
   5 x 10 / 9 um, met5, shield poly         10.4    4.9   0.76    678        2.75     1.45      3.85        20.8          5.49         19.1           -13.6         yes
   6 x 15 / 9 um, met4 strap, shield poly   10.5    9.8   1.40    509        3.38     2.15      3.92        19.8          5.49         18.2           -13.8         yes
   10 x 8 / 6 um, met5, shield poly         29.5    6.3   1.41    848        4.88     0.00      4.02        19.9          5.50         18.4           -11.7         yes
   5 x 15 / 6 um, met4 strap, shield poly   9.4     9.8   1.34    678        3.50     2.15      3.96        19.5          5.50         18.0           -12.5         no
   5 x 15 / 9 um, met4 strap, shield poly   8.7     9.2   1.20    678        3.50     2.15      3.97        19.5          5.50         18.0           -11.4         no
   5 x 15 / 3 um, met4 strap, shield poly   10.3    10.3  1.71    509        3.62     2.15      3.97        19.4          5.51         17.9           -12.4         no
   5 x 12 / 9 um, met4 strap, shield poly   9.6     8.3   1.07    678        3.12     2.05      3.93        20.0          5.52         18.4           -13.4         yes
   5 x 15 / 9 um, met4 strap, shield none   8.7     9.2   1.14    339        4.00     2.15      3.98        18.9          5.52         17.4           -12.3         no
   10 x 10 / 3 um, met5, shield none        31.0    7.9   1.97    848        5.88     0.00      4.16        19.2          5.52         17.8           -12.0         yes
   5 x 15 / 6 um, met4 strap, shield none   9.4     9.8   1.27    339        3.88     2.15      3.97        19.0          5.52         17.6           -13.4         no
   5 x 12 / 3 um, met5, shield none         11.5    6.1   1.10    339        2.88     1.70      3.89        20.5          5.52         18.7           -14.4         yes
   5 x 12 / 9 um, met5, shield none         9.6     5.5   0.80    509        2.62     1.80      3.90        20.8          5.53         19.0           -13.7         yes
   5 x 15 / 6 um, met5, shield none         9.4     6.4   0.98    509        2.88     1.95      3.93        20.4          5.53         18.7           -13.6         yes
   10 x 10 / 3 um, met5, shield poly        31.0    7.9   2.01    848        6.38     0.00      4.11        18.5          5.53         17.1           -10.7         no
   5 x 12 / 9 um, met4 strap, shield none   9.6     8.3   1.01    339        3.38     2.10      3.95        19.6          5.54         18.0           -13.8         yes
   5 x 15 / 9 um, met5, shield none         8.7     6.1   0.91    678        2.88     1.90      3.95        20.4          5.54         18.7           -13.3         yes
   5 x 15 / 3 um, met4 strap, shield poly   10.3    10.3  1.71    848        3.25     2.05      3.99        19.7          5.54         18.1           -13.2         yes
   5 x 8 / 3 um, met5, shield poly          13.6    4.9   1.00    339        2.75     1.30      3.86        21.0          5.56         19.1           -14.4         yes
   5 x 15 / 3 um, met4 strap, shield poly   10.3    10.3  1.71    678        3.50     2.15      4.00        19.5          5.56         18.0           -13.2         no
   5 x 15 / 3 um, met5, shield poly         10.3    6.7   1.24    678        3.25     1.80      3.96        20.0          5.56         18.3           -13.8         yes
   5 x 10 / 6 um, met4 strap, shield poly   11.3    8.0   1.12    339        3.25     1.95      3.93        19.9          5.56         18.2           -14.4         yes
   5 x 12 / 9 um, met4 strap, shield poly   9.6     8.3   1.07    509        3.50     2.15      3.98        19.6          5.58         18.0           -13.2         no
   6 x 15 / 9 um, met5, shield none         10.5    6.5   1.06    339        2.75     1.90      3.95        20.4          5.58         18.6           -14.0         yes
   5 x 15 / 6 um, met4 strap, shield poly   9.4     9.8   1.34    339        4.00     2.15      4.04        18.8          5.58         17.3           -11.1         no
   5 x 10 / 6 um, met5, shield none         11.3    5.2   0.81    339        2.62     1.65      3.91        20.8          5.59         18.9           -14.2         yes
   10 x 12 / 3 um, met4 strap, shield poly  26.9    12.8  2.94    509        6.38     0.90      4.12        18.5          5.59         17.0           -10.2         no
   5 x 15 / 9 um, met4 strap, shield poly   8.7     9.2   1.20    848        3.50     2.15      4.02        19.3          5.59         17.8           -12.1         no
   6 x 15 / 9 um, met4 strap, shield poly   10.5    9.8   1.40    339        3.88     2.15      4.01        19.0          5.60         17.5           -13.1         no
   7 x 15 / 9 um, met5, shield poly         12.1    6.8   1.24    339        3.25     1.75      3.94        20.0          5.60         18.3           -14.9         yes
   5 x 15 / 9 um, met4 strap, shield poly   8.7     9.2   1.20    339        4.00     2.15      4.08        18.7          5.60         17.3           -10.1         no
   5 x 15 / 6 um, met4 strap, shield poly   9.4     9.8   1.34    848        3.50     2.15      4.02        19.4          5.60         17.8           -13.3         no
   5 x 10 / 3 um, met5, shield poly         12.5    5.6   1.06    339        3.00     1.55      3.92        20.4          5.61         18.6           -14.5         yes
   5 x 15 / 3 um, met4 strap, shield none   10.3    10.3  1.65    339        4.00     2.15      4.04        18.9          5.61         17.4           -13.9         no
   6 x 15 / 9 um, met5, shield poly         10.5    6.5   1.11    509        3.25     1.90      3.97        20.0          5.62         18.3           -14.1         yes
   5 x 15 / 6 um, met5, shield poly         9.4     6.4   1.02    848        3.12     1.80      4.00        19.9          5.62         18.2           -13.6         yes
   5 x 12 / 6 um, met5, shield poly         10.5    5.8   0.91    509        3.12     1.80      3.96        20.2          5.63         18.5           -14.2         yes
   6 x 12 / 9 um, met5, shield poly         12.0    5.9   0.98    339        3.00     1.70      3.94        20.3          5.63         18.5           -14.7         yes
   5 x 15 / 3 um, met4 strap, shield poly   10.3    10.3  1.71    339        4.00     2.15      4.08        18.8          5.63         17.3           -11.7         no
   6 x 15 / 6 um, met5, shield poly         11.7    7.0   1.21    339        3.38     1.85      3.98        19.8          5.63         18.1           -14.7         yes
   5 x 8 / 9 um, met4 strap, shield poly    11.2    6.4   0.89    339        3.25     1.85      3.96        19.9          5.64         18.2           -14.4         yes
   10 x 8 / 6 um, met5, shield none         29.5    6.3   1.38    848        5.38     0.00      4.20        19.6          5.65         18.2           -11.0         yes
   5 x 12 / 6 um, met5, shield none         10.5    5.8   0.88    339        2.88     1.85      3.99        20.2          5.66         18.5           -14.2         yes
   10 x 10 / 3 um, met4 strap, shield poly  31.0    12.2  2.87    339        6.38     0.75      4.18        18.6          5.67         17.1           -8.2          no
   5 x 12 / 9 um, met4 strap, shield poly   9.6     8.3   1.07    339        3.88     2.15      4.07        19.0          5.69         17.4           -12.4         no
   10 x 8 / 3 um, met5, shield none         35.6    7.1   1.90    678        6.38     0.00      4.27        19.2          5.69         17.8           -10.8         no
   10 x 8 / 3 um, met4 strap, shield poly   35.6    11.0  2.80    678        6.38     0.15      4.32        18.0          5.69         16.7           -5.8          no
   5 x 8 / 6 um, met5, shield none          12.3    4.5   0.75    339        2.25     1.50      3.96        21.3          5.70         19.3           -14.8         yes
   5 x 12 / 6 um, met4 strap, shield poly   10.5    8.9   1.21    339        3.88     2.15      4.06        19.0          5.70         17.4           -14.0         no
   5 x 12 / 9 um, met5, shield poly         9.6     5.5   0.83    678        3.12     1.80      4.03        20.1          5.71         18.3           -13.9         yes
   10 x 8 / 3 um, met5, shield poly         35.6    7.1   1.94    678        6.38     0.00      4.23        18.8          5.71         17.3           -9.0          no
   5 x 8 / 9 um, met5, shield poly          11.2    4.2   0.69    509        2.50     1.45      3.98        21.1          5.71         19.2           -13.8         yes
   5 x 12 / 3 um, met4 strap, shield poly   11.5    9.4   1.59    339        3.75     2.10      4.07        19.2          5.71         17.6           -14.6         yes
   10 x 12 / 3 um, met4 strap, shield poly  26.9    12.8  2.94    339        6.38     1.05      4.21        18.4          5.75         16.9           -10.5         no
   5 x 15 / 3 um, met5, shield none         10.3    6.7   1.20    339        3.25     2.00      4.10        19.7          5.75         18.0           -14.1         yes
   9 x 8 / 3 um, met5, shield poly          31.2    6.8   1.77    848        6.38     0.00      4.27        18.5          5.78         17.0           -11.3         no
   5 x 10 / 9 um, met5, shield poly         10.4    4.9   0.76    509        3.00     1.75      4.05        20.3          5.78         18.5           -14.1         yes
   5 x 15 / 9 um, met5, shield none         8.7     6.1   0.91    509        3.12     2.15      4.12        19.9          5.79         18.2           -13.8         yes
   5 x 15 / 3 um, met5, shield poly         10.3    6.7   1.24    509        3.50     2.05      4.13        19.5          5.79         17.9           -14.3         yes
   9 x 8 / 3 um, met5, shield none          31.2    6.8   1.73    848        6.00     0.00      4.34        19.0          5.80         17.5           -11.5         yes
   5 x 15 / 6 um, met5, shield poly         9.4     6.4   1.02    678        3.38     2.05      4.13        19.6          5.80         17.9           -14.0         yes
   10 x 8 / 3 um, met4 strap, shield poly   35.6    11.0  2.80    509        6.38     0.40      4.38        18.2          5.81         16.8           -6.1          no
   5 x 12 / 3 um, met5, shield poly         11.5    6.1   1.13    339        3.38     1.85      4.10        19.7          5.82         17.9           -15.0         yes
   5 x 10 / 9 um, met4 strap, shield poly   10.4    7.5   0.98    339        3.50     2.15      4.14        19.3          5.83         17.6           -14.5         yes
   10 x 8 / 3 um, met4 strap, shield poly   35.6    11.0  2.80    848        6.38     0.00      4.48        17.5          5.84         16.3           -5.5          no
   10 x 8 / 3 um, met4 strap, shield none   35.6    11.0  2.73    848        6.38     0.00      4.55        18.0          5.85         16.7           -6.8          no
   5 x 15 / 9 um, met5, shield poly         8.7     6.1   0.95    509        3.38     2.15      4.19        19.5          5.86         17.8           -12.0         no
   5 x 15 / 6 um, met5, shield poly         9.4     6.4   1.02    509        3.38     2.15      4.18        19.5          5.86         17.9           -13.5         no
   5 x 8 / 6 um, met5, shield poly          12.3    4.5   0.77    339        2.88     1.55      4.08        20.4          5.87         18.5           -14.7         yes
   5 x 12 / 9 um, met5, shield none         9.6     5.5   0.80    339        3.25     2.00      4.15        19.6          5.88         17.9           -14.1         yes
   5 x 10 / 9 um, met5, shield none         10.4    4.9   0.73    339        2.75     1.85      4.12        20.3          5.88         18.4           -14.4         yes
   5 x 15 / 9 um, met5, shield none         8.7     6.1   0.91    339        3.75     2.15      4.21        19.0          5.89         17.3           -13.0         no
   10 x 8 / 3 um, met4 strap, shield poly   35.6    11.0  2.80    339        6.38     0.55      4.40        18.3          5.89         16.9           -6.4          no
   5 x 15 / 6 um, met5, shield none         9.4     6.4   0.98    339        3.25     2.15      4.20        19.5          5.89         17.8           -14.1         yes
   5 x 15 / 9 um, met5, shield poly         8.7     6.1   0.95    678        3.25     2.15      4.22        19.6          5.91         17.9           -12.9         no
   5 x 10 / 6 um, met5, shield poly         11.3    5.2   0.84    339        3.12     1.80      4.13        19.9          5.91         18.1           -15.0         yes
   5 x 8 / 9 um, met5, shield none          11.2    4.2   0.67    339        2.50     1.65      4.13        20.7          5.92         18.7           -14.3         yes
   5 x 12 / 9 um, met5, shield poly         9.6     5.5   0.83    509        3.38     2.05      4.20        19.6          5.95         17.9           -14.3         yes
   5 x 15 / 9 um, met5, shield poly         8.7     6.1   0.95    848        3.38     2.10      4.24        19.3          5.95         17.6           -13.7         yes
   5 x 15 / 6 um, met5, shield poly         9.4     6.4   1.02    339        3.75     2.15      4.27        18.9          5.97         17.3           -12.5         no
   6 x 15 / 9 um, met5, shield poly         10.5    6.5   1.11    339        3.62     2.10      4.23        19.1          5.97         17.4           -14.6         yes
   5 x 12 / 6 um, met5, shield poly         10.5    5.8   0.91    339        3.50     2.00      4.21        19.3          5.97         17.6           -14.5         yes
   5 x 15 / 9 um, met5, shield poly         8.7     6.1   0.95    339        3.75     2.15      4.30        18.8          5.98         17.2           -11.2         no
   5 x 15 / 3 um, met5, shield poly         10.3    6.7   1.24    339        3.75     2.15      4.30        18.9          6.02         17.2           -14.0         no
   5 x 12 / 9 um, met5, shield poly         9.6     5.5   0.83    339        3.50     2.15      4.37        19.1          6.17         17.3           -13.8         no
   5 x 8 / 9 um, met5, shield poly          11.2    4.2   0.69    339        3.12     1.75      4.30        19.8          6.18         17.9           -14.4         yes
   5 x 10 / 9 um, met5, shield poly         10.4    4.9   0.76    339        3.50     2.00      4.35        19.2          6.20         17.4           -14.7         yes
   10 x 8 / 3 um, met5, shield poly         35.6    7.1   1.94    848        6.38     0.00      4.74        17.8          6.27         16.3           -7.5          no
   10 x 8 / 3 um, met5, shield none         35.6    7.1   1.90    848        6.38     0.00      4.85        18.1          6.33         16.7           -8.4          no
   =======================================  ======  ====  ======  =========  =======  ========  ==========  ============  ===========  =============  ============  =======

The chosen coil is 9 x 10 / 6 um, met4 strap, shield poly (23.2 nH and Q 10.3 per side at typical, 1.87 pF per side) with M1 at 509 um, Ls 2.38 nH and Cex 0.00 pF. It gives 2.30 dB at typical and 3.29 dB at the hot res-high corner, against aims of 2.5 and 3.5 dB.

Table 2 gives NF against the gate coil's Q at typical, with a lumped coil of the
chosen inductance and capacitance, its loss following the corner, re-centred at
every step.

.. table:: Table 2. Noise figure against gate coil Q

   ==  =======  ========  ==========  ===========  ============
   Q   Ls (nH)  Cex (pF)  NF tt (dB)  NF hot (dB)  Gain tt (dB)
   ==  =======  ========  ==========  ===========  ============
   6   1.62     0.00      3.58        5.11         24.4
   7   1.88     0.00      3.30        4.72         24.5
   8   2.00     0.00      3.07        4.41         24.6
   9   2.12     0.00      2.90        4.15         24.7
   10  2.25     0.00      2.75        3.95         24.8
   11  2.38     0.00      2.63        3.77         24.8
   12  2.38     0.00      2.52        3.62         24.9
   ==  =======  ========  ==========  ===========  ============

Table 3 gives NF against the capacitance of one side, split between its ends,
at the chosen coil's inductance and Q, re-centred at every step.

.. table:: Table 3. Noise figure against gate coil capacitance

   ======  =======  ========  ==========  ===========  ============
   C (pF)  Ls (nH)  Cex (pF)  NF tt (dB)  NF hot (dB)  Gain tt (dB)
   ======  =======  ========  ==========  ===========  ============
   0       0.62     0.25      1.98        2.91         29.0
   0.25    0.75     0.15      2.00        2.94         28.7
   0.5     0.75     0.05      2.03        2.98         28.9
   0.75    0.75     0.00      2.06        3.03         28.8
   1       0.88     0.00      2.14        3.14         28.1
   1.25    1.00     0.00      2.25        3.30         27.5
   1.5     1.38     0.00      2.41        3.50         26.5
   2       2.62     0.00      2.83        4.04         24.2
   ======  =======  ========  ==========  ===========  ============
