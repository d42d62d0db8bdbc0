magic
tech sky130A
magscale 1 2
timestamp 1797741124
<< nwell >>
rect -38 261 4270 582
<< pwell >>
rect 0 -17 4232 157
<< nmos >>
rect 105 47 135 131
rect 201 47 231 131
rect 467 47 497 131
rect 603 47 633 131
rect 739 47 769 131
rect 875 47 905 131
rect 971 47 1001 131
rect 1211 47 1241 131
rect 1347 47 1377 131
rect 1587 47 1617 131
rect 1683 47 1713 131
rect 1961 47 1991 131
rect 2057 47 2087 131
rect 2153 47 2183 131
rect 2289 47 2319 131
rect 2425 47 2455 131
rect 2593 47 2623 131
rect 2729 47 2759 131
rect 2865 47 2895 131
rect 3001 47 3031 131
rect 3137 47 3167 131
rect 3377 47 3407 177
rect 3545 47 3575 131
rect 3681 47 3711 131
rect 3817 47 3847 131
rect 3953 47 3983 131
rect 4089 47 4119 131
<< pmoshvt >>
rect 105 413 135 497
rect 201 413 231 497
rect 467 413 497 497
rect 603 413 633 497
rect 739 413 769 497
rect 875 413 905 497
rect 971 413 1001 497
rect 1211 413 1241 497
rect 1347 413 1377 497
rect 1587 413 1617 497
rect 1683 413 1713 497
rect 1961 413 1991 497
rect 2057 413 2087 497
rect 2153 413 2183 497
rect 2289 413 2319 497
rect 2425 413 2455 497
rect 2593 413 2623 497
rect 2729 413 2759 497
rect 2865 413 2895 497
rect 3001 413 3031 497
rect 3137 413 3167 497
rect 3377 297 3407 497
rect 3545 413 3575 497
rect 3681 413 3711 497
rect 3817 413 3847 497
rect 3953 413 3983 497
rect 4089 413 4119 497
<< ndiff >>
rect 27 101 105 131
rect 27 67 35 101
rect 69 67 105 101
rect 27 47 105 67
rect 135 93 201 131
rect 135 59 151 93
rect 185 59 201 93
rect 135 47 201 59
rect 231 101 309 131
rect 231 67 267 101
rect 301 67 309 101
rect 231 47 309 67
rect 389 101 467 131
rect 389 67 397 101
rect 431 67 467 101
rect 389 47 467 67
rect 497 101 603 131
rect 497 67 533 101
rect 567 67 603 101
rect 497 47 603 67
rect 633 101 739 131
rect 633 67 669 101
rect 703 67 739 101
rect 633 47 739 67
rect 769 47 875 131
rect 905 93 971 131
rect 905 59 921 93
rect 955 59 971 93
rect 905 47 971 59
rect 1001 101 1079 131
rect 1001 67 1037 101
rect 1071 67 1079 101
rect 1001 47 1079 67
rect 1133 101 1211 131
rect 1133 67 1141 101
rect 1175 67 1211 101
rect 1133 47 1211 67
rect 1241 93 1347 131
rect 1241 59 1277 93
rect 1311 59 1347 93
rect 1241 47 1347 59
rect 1377 101 1455 131
rect 1377 67 1413 101
rect 1447 67 1455 101
rect 1377 47 1455 67
rect 1509 101 1587 131
rect 1509 67 1517 101
rect 1551 67 1587 101
rect 1509 47 1587 67
rect 1617 93 1683 131
rect 1617 59 1633 93
rect 1667 59 1683 93
rect 1617 47 1683 59
rect 1713 101 1791 131
rect 1713 67 1749 101
rect 1783 67 1791 101
rect 1713 47 1791 67
rect 1883 101 1961 131
rect 1883 67 1891 101
rect 1925 67 1961 101
rect 1883 47 1961 67
rect 1991 93 2057 131
rect 1991 59 2007 93
rect 2041 59 2057 93
rect 1991 47 2057 59
rect 2087 47 2153 131
rect 2183 101 2289 131
rect 2183 67 2219 101
rect 2253 67 2289 101
rect 2183 47 2289 67
rect 2319 47 2425 131
rect 2455 93 2593 131
rect 2455 59 2507 93
rect 2541 59 2593 93
rect 2455 47 2593 59
rect 2623 47 2729 131
rect 2759 101 2865 131
rect 2759 67 2795 101
rect 2829 67 2865 101
rect 2759 47 2865 67
rect 2895 47 3001 131
rect 3031 93 3137 131
rect 3031 59 3067 93
rect 3101 59 3137 93
rect 3031 47 3137 59
rect 3167 101 3245 131
rect 3167 67 3203 101
rect 3237 67 3245 101
rect 3167 47 3245 67
rect 3299 101 3377 177
rect 3299 67 3307 101
rect 3341 67 3377 101
rect 3299 47 3377 67
rect 3407 131 3465 177
rect 3407 93 3545 131
rect 3407 59 3459 93
rect 3493 59 3545 93
rect 3407 47 3545 59
rect 3575 47 3681 131
rect 3711 101 3817 131
rect 3711 67 3747 101
rect 3781 67 3817 101
rect 3711 47 3817 67
rect 3847 47 3953 131
rect 3983 93 4089 131
rect 3983 59 4019 93
rect 4053 59 4089 93
rect 3983 47 4089 59
rect 4119 101 4197 131
rect 4119 67 4155 101
rect 4189 67 4197 101
rect 4119 47 4197 67
<< pdiff >>
rect 27 477 105 497
rect 27 443 35 477
rect 69 443 105 477
rect 27 413 105 443
rect 135 485 201 497
rect 135 451 151 485
rect 185 451 201 485
rect 135 413 201 451
rect 231 477 309 497
rect 231 443 267 477
rect 301 443 309 477
rect 231 413 309 443
rect 389 477 467 497
rect 389 443 397 477
rect 431 443 467 477
rect 389 413 467 443
rect 497 485 603 497
rect 497 451 533 485
rect 567 451 603 485
rect 497 413 603 451
rect 633 413 739 497
rect 769 477 875 497
rect 769 443 805 477
rect 839 443 875 477
rect 769 413 875 443
rect 905 485 971 497
rect 905 451 921 485
rect 955 451 971 485
rect 905 413 971 451
rect 1001 477 1079 497
rect 1001 443 1037 477
rect 1071 443 1079 477
rect 1001 413 1079 443
rect 1133 477 1211 497
rect 1133 443 1141 477
rect 1175 443 1211 477
rect 1133 413 1211 443
rect 1241 485 1347 497
rect 1241 451 1277 485
rect 1311 451 1347 485
rect 1241 413 1347 451
rect 1377 477 1455 497
rect 1377 443 1413 477
rect 1447 443 1455 477
rect 1377 413 1455 443
rect 1509 485 1587 497
rect 1509 451 1517 485
rect 1551 451 1587 485
rect 1509 413 1587 451
rect 1617 413 1683 497
rect 1713 477 1791 497
rect 1713 443 1749 477
rect 1783 443 1791 477
rect 1713 413 1791 443
rect 1883 477 1961 497
rect 1883 443 1891 477
rect 1925 443 1961 477
rect 1883 413 1961 443
rect 1991 485 2057 497
rect 1991 451 2007 485
rect 2041 451 2057 485
rect 1991 413 2057 451
rect 2087 413 2153 497
rect 2183 477 2289 497
rect 2183 443 2219 477
rect 2253 443 2289 477
rect 2183 413 2289 443
rect 2319 413 2425 497
rect 2455 485 2593 497
rect 2455 451 2507 485
rect 2541 451 2593 485
rect 2455 413 2593 451
rect 2623 413 2729 497
rect 2759 477 2865 497
rect 2759 443 2795 477
rect 2829 443 2865 477
rect 2759 413 2865 443
rect 2895 413 3001 497
rect 3031 485 3137 497
rect 3031 451 3067 485
rect 3101 451 3137 485
rect 3031 413 3137 451
rect 3167 477 3245 497
rect 3167 443 3203 477
rect 3237 443 3245 477
rect 3167 413 3245 443
rect 3299 477 3377 497
rect 3299 443 3307 477
rect 3341 443 3377 477
rect 3299 343 3377 443
rect 3299 309 3307 343
rect 3341 309 3377 343
rect 3299 297 3377 309
rect 3407 485 3545 497
rect 3407 451 3459 485
rect 3493 451 3545 485
rect 3407 413 3545 451
rect 3575 413 3681 497
rect 3711 477 3817 497
rect 3711 443 3747 477
rect 3781 443 3817 477
rect 3711 413 3817 443
rect 3847 413 3953 497
rect 3983 485 4089 497
rect 3983 451 4019 485
rect 4053 451 4089 485
rect 3983 413 4089 451
rect 4119 477 4197 497
rect 4119 443 4155 477
rect 4189 443 4197 477
rect 4119 413 4197 443
rect 3407 297 3465 413
<< ndiffc >>
rect 35 67 69 101
rect 151 59 185 93
rect 267 67 301 101
rect 397 67 431 101
rect 533 67 567 101
rect 669 67 703 101
rect 921 59 955 93
rect 1037 67 1071 101
rect 1141 67 1175 101
rect 1277 59 1311 93
rect 1413 67 1447 101
rect 1517 67 1551 101
rect 1633 59 1667 93
rect 1749 67 1783 101
rect 1891 67 1925 101
rect 2007 59 2041 93
rect 2219 67 2253 101
rect 2507 59 2541 93
rect 2795 67 2829 101
rect 3067 59 3101 93
rect 3203 67 3237 101
rect 3307 67 3341 101
rect 3459 59 3493 93
rect 3747 67 3781 101
rect 4019 59 4053 93
rect 4155 67 4189 101
<< pdiffc >>
rect 35 443 69 477
rect 151 451 185 485
rect 267 443 301 477
rect 397 443 431 477
rect 533 451 567 485
rect 805 443 839 477
rect 921 451 955 485
rect 1037 443 1071 477
rect 1141 443 1175 477
rect 1277 451 1311 485
rect 1413 443 1447 477
rect 1517 451 1551 485
rect 1749 443 1783 477
rect 1891 443 1925 477
rect 2007 451 2041 485
rect 2219 443 2253 477
rect 2507 451 2541 485
rect 2795 443 2829 477
rect 3067 451 3101 485
rect 3203 443 3237 477
rect 3307 443 3341 477
rect 3307 309 3341 343
rect 3459 451 3493 485
rect 3747 443 3781 477
rect 4019 451 4053 485
rect 4155 443 4189 477
<< poly >>
rect 105 497 135 523
rect 201 497 231 523
rect 467 497 497 523
rect 603 497 633 523
rect 739 497 769 523
rect 875 497 905 523
rect 971 497 1001 523
rect 1211 497 1241 523
rect 1347 497 1377 523
rect 1587 497 1617 523
rect 1683 497 1713 523
rect 1961 497 1991 523
rect 2057 497 2087 523
rect 2153 497 2183 523
rect 2289 497 2319 523
rect 2425 497 2455 523
rect 2593 497 2623 523
rect 2729 497 2759 523
rect 2865 497 2895 523
rect 3001 497 3031 523
rect 3137 497 3167 523
rect 3377 497 3407 523
rect 3545 497 3575 523
rect 3681 497 3711 523
rect 3817 497 3847 523
rect 3953 497 3983 523
rect 4089 497 4119 523
rect 105 219 135 413
rect 201 338 231 413
rect 189 322 243 338
rect 189 288 199 322
rect 233 288 243 322
rect 189 272 243 288
rect 93 203 147 219
rect 93 169 103 203
rect 137 169 147 203
rect 93 153 147 169
rect 105 131 135 153
rect 201 131 231 272
rect 467 265 497 413
rect 603 338 633 413
rect 591 322 645 338
rect 591 288 601 322
rect 635 288 645 322
rect 591 272 645 288
rect 739 265 769 413
rect 875 338 905 413
rect 863 322 917 338
rect 863 288 873 322
rect 907 288 917 322
rect 863 272 917 288
rect 455 249 509 265
rect 455 215 465 249
rect 499 215 509 249
rect 727 249 781 265
rect 455 199 509 215
rect 591 203 645 219
rect 467 131 497 199
rect 591 169 601 203
rect 635 169 645 203
rect 727 215 737 249
rect 771 215 781 249
rect 727 199 781 215
rect 591 153 645 169
rect 603 131 633 153
rect 739 131 769 199
rect 875 131 905 272
rect 971 219 1001 413
rect 1211 219 1241 413
rect 1347 338 1377 413
rect 1335 322 1389 338
rect 1335 288 1345 322
rect 1379 288 1389 322
rect 1335 272 1389 288
rect 959 203 1013 219
rect 959 169 969 203
rect 1003 169 1013 203
rect 959 153 1013 169
rect 1199 203 1253 219
rect 1199 169 1209 203
rect 1243 169 1253 203
rect 1199 153 1253 169
rect 971 131 1001 153
rect 1211 131 1241 153
rect 1347 131 1377 272
rect 1587 219 1617 413
rect 1683 338 1713 413
rect 1671 322 1725 338
rect 1671 288 1681 322
rect 1715 288 1725 322
rect 1671 272 1725 288
rect 1575 203 1629 219
rect 1575 169 1585 203
rect 1619 169 1629 203
rect 1575 153 1629 169
rect 1587 131 1617 153
rect 1683 131 1713 272
rect 1961 219 1991 413
rect 2057 338 2087 413
rect 2153 338 2183 413
rect 2289 338 2319 413
rect 2425 338 2455 413
rect 2593 338 2623 413
rect 2729 338 2759 413
rect 2865 338 2895 413
rect 3001 338 3031 413
rect 2045 322 2099 338
rect 2045 288 2055 322
rect 2089 288 2099 322
rect 2045 272 2099 288
rect 2141 322 2195 338
rect 2141 288 2151 322
rect 2185 288 2195 322
rect 2141 272 2195 288
rect 2277 322 2331 338
rect 2277 288 2287 322
rect 2321 288 2331 322
rect 2277 272 2331 288
rect 2413 322 2467 338
rect 2413 288 2423 322
rect 2457 288 2467 322
rect 2413 272 2467 288
rect 2581 322 2635 338
rect 2581 288 2591 322
rect 2625 288 2635 322
rect 2581 272 2635 288
rect 2717 322 2771 338
rect 2717 288 2727 322
rect 2761 288 2771 322
rect 2717 272 2771 288
rect 2853 322 2907 338
rect 2853 288 2863 322
rect 2897 288 2907 322
rect 2853 272 2907 288
rect 2989 322 3043 338
rect 2989 288 2999 322
rect 3033 288 3043 322
rect 2989 272 3043 288
rect 1949 203 2003 219
rect 1949 169 1959 203
rect 1993 169 2003 203
rect 1949 153 2003 169
rect 1961 131 1991 153
rect 2057 131 2087 272
rect 2141 203 2195 219
rect 2141 169 2151 203
rect 2185 169 2195 203
rect 2141 153 2195 169
rect 2277 203 2331 219
rect 2277 169 2287 203
rect 2321 169 2331 203
rect 2277 153 2331 169
rect 2153 131 2183 153
rect 2289 131 2319 153
rect 2425 131 2455 272
rect 2581 203 2635 219
rect 2581 169 2591 203
rect 2625 169 2635 203
rect 2581 153 2635 169
rect 2593 131 2623 153
rect 2729 131 2759 272
rect 2865 131 2895 272
rect 3137 219 3167 413
rect 3545 338 3575 413
rect 3681 338 3711 413
rect 3817 338 3847 413
rect 3953 338 3983 413
rect 3533 322 3587 338
rect 3377 265 3407 297
rect 3533 288 3543 322
rect 3577 288 3587 322
rect 3533 272 3587 288
rect 3669 322 3723 338
rect 3669 288 3679 322
rect 3713 288 3723 322
rect 3669 272 3723 288
rect 3805 322 3859 338
rect 3805 288 3815 322
rect 3849 288 3859 322
rect 3805 272 3859 288
rect 3941 322 3995 338
rect 3941 288 3951 322
rect 3985 288 3995 322
rect 3941 272 3995 288
rect 3365 249 3419 265
rect 2989 203 3043 219
rect 2989 169 2999 203
rect 3033 169 3043 203
rect 2989 153 3043 169
rect 3125 203 3179 219
rect 3125 169 3135 203
rect 3169 169 3179 203
rect 3365 215 3375 249
rect 3409 215 3419 249
rect 3365 199 3419 215
rect 3533 203 3587 219
rect 3377 177 3407 199
rect 3125 153 3179 169
rect 3001 131 3031 153
rect 3137 131 3167 153
rect 3533 169 3543 203
rect 3577 169 3587 203
rect 3533 153 3587 169
rect 3545 131 3575 153
rect 3681 131 3711 272
rect 3817 131 3847 272
rect 4089 219 4119 413
rect 3941 203 3995 219
rect 3941 169 3951 203
rect 3985 169 3995 203
rect 3941 153 3995 169
rect 4077 203 4131 219
rect 4077 169 4087 203
rect 4121 169 4131 203
rect 4077 153 4131 169
rect 3953 131 3983 153
rect 4089 131 4119 153
rect 105 21 135 47
rect 201 21 231 47
rect 467 21 497 47
rect 603 21 633 47
rect 739 21 769 47
rect 875 21 905 47
rect 971 21 1001 47
rect 1211 21 1241 47
rect 1347 21 1377 47
rect 1587 21 1617 47
rect 1683 21 1713 47
rect 1961 21 1991 47
rect 2057 21 2087 47
rect 2153 21 2183 47
rect 2289 21 2319 47
rect 2425 21 2455 47
rect 2593 21 2623 47
rect 2729 21 2759 47
rect 2865 21 2895 47
rect 3001 21 3031 47
rect 3137 21 3167 47
rect 3377 21 3407 47
rect 3545 21 3575 47
rect 3681 21 3711 47
rect 3817 21 3847 47
rect 3953 21 3983 47
rect 4089 21 4119 47
<< polycont >>
rect 199 288 233 322
rect 103 169 137 203
rect 601 288 635 322
rect 873 288 907 322
rect 465 215 499 249
rect 601 169 635 203
rect 737 215 771 249
rect 1345 288 1379 322
rect 969 169 1003 203
rect 1209 169 1243 203
rect 1681 288 1715 322
rect 1585 169 1619 203
rect 2055 288 2089 322
rect 2151 288 2185 322
rect 2287 288 2321 322
rect 2423 288 2457 322
rect 2591 288 2625 322
rect 2727 288 2761 322
rect 2863 288 2897 322
rect 2999 288 3033 322
rect 1959 169 1993 203
rect 2151 169 2185 203
rect 2287 169 2321 203
rect 2591 169 2625 203
rect 3543 288 3577 322
rect 3679 288 3713 322
rect 3815 288 3849 322
rect 3951 288 3985 322
rect 2999 169 3033 203
rect 3135 169 3169 203
rect 3375 215 3409 249
rect 3543 169 3577 203
rect 3951 169 3985 203
rect 4087 169 4121 203
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1041 561
rect 1075 527 1133 561
rect 1167 527 1225 561
rect 1259 527 1317 561
rect 1351 527 1409 561
rect 1443 527 1501 561
rect 1535 527 1593 561
rect 1627 527 1685 561
rect 1719 527 1777 561
rect 1811 527 1869 561
rect 1903 527 1961 561
rect 1995 527 2053 561
rect 2087 527 2145 561
rect 2179 527 2237 561
rect 2271 527 2329 561
rect 2363 527 2421 561
rect 2455 527 2513 561
rect 2547 527 2605 561
rect 2639 527 2697 561
rect 2731 527 2789 561
rect 2823 527 2881 561
rect 2915 527 2973 561
rect 3007 527 3065 561
rect 3099 527 3157 561
rect 3191 527 3249 561
rect 3283 527 3341 561
rect 3375 527 3433 561
rect 3467 527 3525 561
rect 3559 527 3617 561
rect 3651 527 3709 561
rect 3743 527 3801 561
rect 3835 527 3893 561
rect 3927 527 3985 561
rect 4019 527 4077 561
rect 4111 527 4169 561
rect 4203 527 4232 561
rect 35 477 69 493
rect 35 153 69 443
rect 151 485 185 527
rect 151 435 185 451
rect 267 477 301 493
rect 397 477 431 493
rect 301 443 397 477
rect 533 485 567 527
rect 267 427 301 443
rect 267 359 307 393
rect 397 383 431 443
rect 199 323 233 338
rect 199 272 233 288
rect 103 153 137 169
rect 35 101 69 119
rect 35 51 69 67
rect 151 93 185 109
rect 151 17 185 59
rect 267 101 301 359
rect 267 51 301 67
rect 397 101 431 349
rect 533 435 567 451
rect 805 477 839 493
rect 465 333 499 423
rect 465 299 567 333
rect 465 249 499 265
rect 397 51 431 67
rect 533 101 567 299
rect 601 322 635 338
rect 601 272 635 281
rect 737 249 771 265
rect 601 203 635 219
rect 601 153 635 169
rect 533 51 567 67
rect 669 101 703 193
rect 737 117 771 215
rect 805 233 839 443
rect 921 485 955 527
rect 921 435 955 451
rect 1037 477 1071 493
rect 873 322 907 349
rect 873 219 907 288
rect 1037 219 1071 443
rect 873 203 1003 219
rect 873 185 969 203
rect 969 153 1003 169
rect 921 93 955 109
rect 669 51 703 67
rect 921 17 955 59
rect 1037 101 1071 185
rect 1037 51 1071 67
rect 1141 477 1175 493
rect 1141 307 1175 443
rect 1277 485 1311 527
rect 1277 435 1311 451
rect 1413 477 1447 493
rect 1345 322 1379 361
rect 1141 288 1345 307
rect 1141 273 1379 288
rect 1141 101 1175 273
rect 1345 272 1379 273
rect 1413 321 1447 443
rect 1517 485 1551 527
rect 1517 435 1551 451
rect 1749 477 1783 493
rect 1209 153 1243 169
rect 1141 51 1175 67
rect 1277 93 1311 109
rect 1277 17 1311 59
rect 1413 101 1447 287
rect 1681 323 1715 338
rect 1681 272 1715 288
rect 1585 203 1619 219
rect 1749 117 1783 443
rect 1533 101 1551 117
rect 1413 51 1447 67
rect 1517 51 1551 67
rect 1633 93 1667 109
rect 1633 17 1667 59
rect 1749 51 1783 67
rect 1891 477 1925 493
rect 1891 169 1925 443
rect 2007 485 2041 527
rect 2007 435 2041 451
rect 2219 477 2253 493
rect 2055 323 2089 338
rect 1959 243 1993 281
rect 2055 272 2089 288
rect 2151 322 2185 338
rect 2151 287 2185 288
rect 1959 203 1993 209
rect 1959 153 1993 169
rect 2151 203 2185 219
rect 2151 163 2185 169
rect 1891 101 1925 135
rect 1891 51 1925 67
rect 2007 93 2041 109
rect 2007 17 2041 59
rect 2219 101 2253 443
rect 2507 485 2541 527
rect 2795 477 2829 493
rect 2507 435 2541 451
rect 2287 322 2321 338
rect 2423 323 2457 338
rect 2321 288 2389 307
rect 2287 273 2389 288
rect 2287 272 2321 273
rect 2287 153 2321 169
rect 2355 163 2389 273
rect 2423 272 2457 288
rect 2423 95 2457 203
rect 2523 219 2557 361
rect 2609 338 2643 427
rect 2591 322 2643 338
rect 2625 307 2643 322
rect 2727 322 2761 338
rect 2625 288 2693 307
rect 2591 273 2693 288
rect 2591 272 2625 273
rect 2659 219 2693 273
rect 2523 203 2625 219
rect 2523 185 2591 203
rect 2591 153 2625 169
rect 2795 151 2829 443
rect 3067 485 3101 527
rect 3067 435 3101 451
rect 3203 477 3237 493
rect 2863 322 2897 338
rect 2863 272 2897 273
rect 2999 322 3033 355
rect 2999 272 3033 288
rect 3203 307 3237 417
rect 2999 153 3033 169
rect 3135 203 3169 219
rect 3135 151 3169 169
rect 2253 67 2457 95
rect 2219 61 2457 67
rect 2507 93 2541 109
rect 2219 51 2253 61
rect 2507 17 2541 59
rect 2795 101 2829 117
rect 2795 51 2829 67
rect 3067 93 3101 109
rect 3067 17 3101 59
rect 3203 101 3237 273
rect 3203 51 3237 67
rect 3307 477 3341 493
rect 3307 343 3341 443
rect 3459 485 3493 527
rect 3747 477 3781 493
rect 3459 435 3493 451
rect 3307 119 3341 309
rect 3543 322 3577 349
rect 3543 272 3577 288
rect 3679 322 3713 417
rect 3679 272 3713 288
rect 3375 249 3409 265
rect 3375 177 3409 215
rect 3375 143 3433 177
rect 3543 153 3577 169
rect 3747 225 3781 443
rect 4019 485 4053 527
rect 4019 435 4053 451
rect 4155 477 4189 493
rect 3307 51 3341 67
rect 3459 93 3493 109
rect 3459 17 3493 59
rect 3747 101 3781 191
rect 3815 322 3849 338
rect 3815 151 3849 288
rect 3883 219 3917 343
rect 3951 322 3985 338
rect 3883 203 3985 219
rect 3883 185 3951 203
rect 3951 153 3985 169
rect 4087 153 4121 169
rect 4155 151 4189 443
rect 3747 51 3781 67
rect 4019 93 4053 109
rect 4019 17 4053 59
rect 4155 101 4189 117
rect 4155 51 4189 67
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1685 17
rect 1719 -17 1777 17
rect 1811 -17 1869 17
rect 1903 -17 1961 17
rect 1995 -17 2053 17
rect 2087 -17 2145 17
rect 2179 -17 2237 17
rect 2271 -17 2329 17
rect 2363 -17 2421 17
rect 2455 -17 2513 17
rect 2547 -17 2605 17
rect 2639 -17 2697 17
rect 2731 -17 2789 17
rect 2823 -17 2881 17
rect 2915 -17 2973 17
rect 3007 -17 3065 17
rect 3099 -17 3157 17
rect 3191 -17 3249 17
rect 3283 -17 3341 17
rect 3375 -17 3433 17
rect 3467 -17 3525 17
rect 3559 -17 3617 17
rect 3651 -17 3709 17
rect 3743 -17 3801 17
rect 3835 -17 3893 17
rect 3927 -17 3985 17
rect 4019 -17 4077 17
rect 4111 -17 4169 17
rect 4203 -17 4232 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
rect 765 527 799 561
rect 857 527 891 561
rect 949 527 983 561
rect 1041 527 1075 561
rect 1133 527 1167 561
rect 1225 527 1259 561
rect 1317 527 1351 561
rect 1409 527 1443 561
rect 1501 527 1535 561
rect 1593 527 1627 561
rect 1685 527 1719 561
rect 1777 527 1811 561
rect 1869 527 1903 561
rect 1961 527 1995 561
rect 2053 527 2087 561
rect 2145 527 2179 561
rect 2237 527 2271 561
rect 2329 527 2363 561
rect 2421 527 2455 561
rect 2513 527 2547 561
rect 2605 527 2639 561
rect 2697 527 2731 561
rect 2789 527 2823 561
rect 2881 527 2915 561
rect 2973 527 3007 561
rect 3065 527 3099 561
rect 3157 527 3191 561
rect 3249 527 3283 561
rect 3341 527 3375 561
rect 3433 527 3467 561
rect 3525 527 3559 561
rect 3617 527 3651 561
rect 3709 527 3743 561
rect 3801 527 3835 561
rect 3893 527 3927 561
rect 3985 527 4019 561
rect 4077 527 4111 561
rect 4169 527 4203 561
rect 307 359 341 393
rect 199 322 233 323
rect 199 289 233 322
rect 103 203 137 233
rect 103 199 137 203
rect 35 119 69 153
rect 397 349 431 383
rect 465 423 499 457
rect 465 215 499 233
rect 465 199 499 215
rect 601 288 635 315
rect 601 281 635 288
rect 601 119 635 153
rect 669 193 703 227
rect 805 199 839 233
rect 873 349 907 383
rect 1037 185 1071 219
rect 737 83 771 117
rect 1345 361 1379 395
rect 1413 287 1447 321
rect 1209 203 1243 219
rect 1209 185 1243 203
rect 1681 322 1715 323
rect 1681 289 1715 322
rect 1585 169 1619 187
rect 1585 153 1619 169
rect 1499 101 1533 117
rect 1499 83 1517 101
rect 1517 83 1533 101
rect 1749 101 1783 117
rect 1749 83 1783 101
rect 2055 322 2089 323
rect 1891 135 1925 169
rect 1959 281 1993 315
rect 2055 289 2089 322
rect 2151 253 2185 287
rect 1959 209 1993 243
rect 2151 129 2185 163
rect 2609 427 2643 461
rect 2523 361 2557 395
rect 2423 322 2457 323
rect 2287 203 2321 237
rect 2423 289 2457 322
rect 2355 129 2389 163
rect 2423 203 2457 237
rect 2727 288 2761 293
rect 2727 259 2761 288
rect 2659 185 2693 219
rect 3203 443 3237 451
rect 3203 417 3237 443
rect 2999 355 3033 389
rect 2863 288 2897 307
rect 2863 273 2897 288
rect 3203 273 3237 307
rect 2999 203 3033 219
rect 2999 185 3033 203
rect 2795 117 2829 151
rect 3135 117 3169 151
rect 3679 417 3713 451
rect 3543 349 3577 383
rect 3543 203 3577 237
rect 3433 143 3467 177
rect 3883 343 3917 377
rect 3747 191 3781 225
rect 3307 101 3341 119
rect 3307 85 3341 101
rect 3951 288 3985 293
rect 3951 259 3985 288
rect 4087 203 4121 225
rect 4087 191 4121 203
rect 3815 117 3849 151
rect 4155 117 4189 151
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
rect 857 -17 891 17
rect 949 -17 983 17
rect 1041 -17 1075 17
rect 1133 -17 1167 17
rect 1225 -17 1259 17
rect 1317 -17 1351 17
rect 1409 -17 1443 17
rect 1501 -17 1535 17
rect 1593 -17 1627 17
rect 1685 -17 1719 17
rect 1777 -17 1811 17
rect 1869 -17 1903 17
rect 1961 -17 1995 17
rect 2053 -17 2087 17
rect 2145 -17 2179 17
rect 2237 -17 2271 17
rect 2329 -17 2363 17
rect 2421 -17 2455 17
rect 2513 -17 2547 17
rect 2605 -17 2639 17
rect 2697 -17 2731 17
rect 2789 -17 2823 17
rect 2881 -17 2915 17
rect 2973 -17 3007 17
rect 3065 -17 3099 17
rect 3157 -17 3191 17
rect 3249 -17 3283 17
rect 3341 -17 3375 17
rect 3433 -17 3467 17
rect 3525 -17 3559 17
rect 3617 -17 3651 17
rect 3709 -17 3743 17
rect 3801 -17 3835 17
rect 3893 -17 3927 17
rect 3985 -17 4019 17
rect 4077 -17 4111 17
rect 4169 -17 4203 17
<< metal1 >>
rect 0 561 4232 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1041 561
rect 1075 527 1133 561
rect 1167 527 1225 561
rect 1259 527 1317 561
rect 1351 527 1409 561
rect 1443 527 1501 561
rect 1535 527 1593 561
rect 1627 527 1685 561
rect 1719 527 1777 561
rect 1811 527 1869 561
rect 1903 527 1961 561
rect 1995 527 2053 561
rect 2087 527 2145 561
rect 2179 527 2237 561
rect 2271 527 2329 561
rect 2363 527 2421 561
rect 2455 527 2513 561
rect 2547 527 2605 561
rect 2639 527 2697 561
rect 2731 527 2789 561
rect 2823 527 2881 561
rect 2915 527 2973 561
rect 3007 527 3065 561
rect 3099 527 3157 561
rect 3191 527 3249 561
rect 3283 527 3341 561
rect 3375 527 3433 561
rect 3467 527 3525 561
rect 3559 527 3617 561
rect 3651 527 3709 561
rect 3743 527 3801 561
rect 3835 527 3893 561
rect 3927 527 3985 561
rect 4019 527 4077 561
rect 4111 527 4169 561
rect 4203 527 4232 561
rect 0 496 4232 527
rect 2597 463 2655 467
rect 453 457 511 463
rect 307 423 465 457
rect 499 423 511 457
rect 307 399 353 423
rect 453 417 511 423
rect 1271 461 2655 463
rect 1271 429 2609 461
rect 295 393 353 399
rect 295 359 307 393
rect 341 359 353 393
rect 295 353 353 359
rect 385 383 443 389
rect 861 383 919 389
rect 385 349 397 383
rect 431 381 443 383
rect 527 381 873 383
rect 431 349 873 381
rect 907 349 919 383
rect 385 347 561 349
rect 385 343 443 347
rect 861 343 919 349
rect 187 323 262 332
rect 187 289 199 323
rect 233 315 262 323
rect 1271 321 1305 429
rect 2597 427 2609 429
rect 2643 427 2655 461
rect 2597 421 2655 427
rect 3191 451 3249 457
rect 3667 451 3725 457
rect 3191 417 3203 451
rect 3237 417 3679 451
rect 3713 417 3725 451
rect 3191 411 3249 417
rect 3667 411 3725 417
rect 1333 395 1391 401
rect 2511 395 2569 401
rect 1333 361 1345 395
rect 1379 361 2523 395
rect 2557 389 2569 395
rect 2987 389 3045 395
rect 2557 361 2999 389
rect 1333 355 1391 361
rect 2511 355 2999 361
rect 3033 383 3045 389
rect 3531 383 3589 389
rect 3033 355 3543 383
rect 2987 349 3543 355
rect 3577 377 3589 383
rect 3871 377 3929 383
rect 3577 349 3883 377
rect 3531 343 3883 349
rect 3917 343 3929 377
rect 3871 337 3929 343
rect 1401 321 1459 327
rect 589 315 647 321
rect 233 289 601 315
rect 187 281 601 289
rect 635 281 647 315
rect 1271 287 1413 321
rect 1447 287 1459 321
rect 1401 281 1459 287
rect 1669 323 1734 332
rect 1669 289 1681 323
rect 1715 315 1734 323
rect 2038 323 2102 332
rect 1947 315 2005 321
rect 1715 289 1959 315
rect 1669 281 1959 289
rect 1993 281 2005 315
rect 187 280 262 281
rect 589 275 647 281
rect 1669 280 1734 281
rect 1947 243 2005 281
rect 2038 289 2055 323
rect 2089 289 2102 323
rect 2406 323 2470 332
rect 2038 280 2102 289
rect 2139 287 2197 293
rect 2139 253 2151 287
rect 2185 253 2197 287
rect 2406 289 2423 323
rect 2457 289 2470 323
rect 2851 307 2909 313
rect 3191 307 3249 313
rect 2715 293 2773 299
rect 2406 280 2470 289
rect 2139 243 2197 253
rect 2499 259 2727 293
rect 2761 259 2773 293
rect 2851 273 2863 307
rect 2897 273 3203 307
rect 3237 273 3249 307
rect 3939 293 3997 299
rect 2851 267 2909 273
rect 3191 267 3249 273
rect 91 233 149 239
rect 453 233 511 239
rect 793 233 851 239
rect 91 199 103 233
rect 137 199 465 233
rect 499 227 511 233
rect 657 227 805 233
rect 499 199 669 227
rect 91 193 149 199
rect 453 193 669 199
rect 703 199 805 227
rect 839 199 851 233
rect 703 193 715 199
rect 793 193 851 199
rect 1025 219 1083 225
rect 1197 219 1255 225
rect 657 187 715 193
rect 1025 185 1037 219
rect 1071 185 1209 219
rect 1243 185 1255 219
rect 1947 209 1959 243
rect 1993 237 2197 243
rect 2275 237 2333 243
rect 1993 209 2287 237
rect 1947 203 2005 209
rect 2151 203 2287 209
rect 2321 203 2333 237
rect 2275 197 2333 203
rect 2411 237 2469 243
rect 2499 237 2533 259
rect 2715 253 2773 259
rect 3555 259 3951 293
rect 3985 259 3997 293
rect 3555 245 3589 259
rect 3939 253 3997 259
rect 2411 203 2423 237
rect 2457 203 2533 237
rect 3359 237 3589 245
rect 3359 225 3543 237
rect 2647 219 2705 225
rect 2987 219 3543 225
rect 2411 197 2469 203
rect 1025 179 1083 185
rect 1197 179 1255 185
rect 1573 187 1642 196
rect 23 153 81 159
rect 589 153 647 159
rect 23 119 35 153
rect 69 119 601 153
rect 635 119 647 153
rect 1573 153 1585 187
rect 1619 153 1642 187
rect 2647 185 2659 219
rect 2693 185 2999 219
rect 3033 211 3543 219
rect 3033 191 3393 211
rect 3531 203 3543 211
rect 3577 203 3589 237
rect 3531 197 3589 203
rect 3735 225 3793 231
rect 4075 225 4133 231
rect 3735 191 3747 225
rect 3781 191 4087 225
rect 4121 191 4133 225
rect 3033 185 3045 191
rect 3735 185 3793 191
rect 4075 185 4133 191
rect 2647 179 2705 185
rect 2987 179 3045 185
rect 3421 177 3479 183
rect 1573 144 1642 153
rect 1879 169 1937 175
rect 1879 135 1891 169
rect 1925 163 2197 169
rect 2343 163 2401 169
rect 1925 135 2151 163
rect 1879 129 1937 135
rect 2139 129 2151 135
rect 2185 129 2355 163
rect 2389 129 2401 163
rect 2139 123 2197 129
rect 2343 123 2401 129
rect 2783 151 2841 157
rect 3123 151 3181 157
rect 23 113 81 119
rect 589 113 647 119
rect 725 117 783 123
rect 1487 117 1545 123
rect 725 83 737 117
rect 771 83 1499 117
rect 1533 115 1545 117
rect 1737 117 1795 123
rect 1737 115 1749 117
rect 1533 83 1749 115
rect 1783 83 1795 117
rect 2783 117 2795 151
rect 2829 117 3135 151
rect 3169 117 3181 151
rect 3421 143 3433 177
rect 3467 151 3479 177
rect 3803 151 3861 157
rect 4143 151 4201 157
rect 3467 143 3815 151
rect 3421 137 3815 143
rect 2783 111 2841 117
rect 3123 111 3181 117
rect 3295 119 3390 128
rect 725 77 783 83
rect 1487 81 1795 83
rect 1487 77 1545 81
rect 1737 77 1795 81
rect 3295 85 3307 119
rect 3341 85 3390 119
rect 3433 117 3815 137
rect 3849 117 4155 151
rect 4189 117 4201 151
rect 3803 111 3861 117
rect 4143 111 4201 117
rect 3295 76 3390 85
rect 0 17 4232 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1685 17
rect 1719 -17 1777 17
rect 1811 -17 1869 17
rect 1903 -17 1961 17
rect 1995 -17 2053 17
rect 2087 -17 2145 17
rect 2179 -17 2237 17
rect 2271 -17 2329 17
rect 2363 -17 2421 17
rect 2455 -17 2513 17
rect 2547 -17 2605 17
rect 2639 -17 2697 17
rect 2731 -17 2789 17
rect 2823 -17 2881 17
rect 2915 -17 2973 17
rect 3007 -17 3065 17
rect 3099 -17 3157 17
rect 3191 -17 3249 17
rect 3283 -17 3341 17
rect 3375 -17 3433 17
rect 3467 -17 3525 17
rect 3559 -17 3617 17
rect 3651 -17 3709 17
rect 3743 -17 3801 17
rect 3835 -17 3893 17
rect 3927 -17 3985 17
rect 4019 -17 4077 17
rect 4111 -17 4169 17
rect 4203 -17 4232 17
rect 0 -48 4232 -17
<< labels >>
rlabel metal1 187 280 262 332 0 CLK
port 1 nsew clock input
rlabel metal1 2038 280 2102 332 0 D
port 2 nsew signal input
rlabel metal1 1573 144 1642 196 0 DE
port 3 nsew signal input
rlabel metal1 2406 280 2470 332 0 SCD
port 4 nsew signal input
rlabel metal1 1669 280 1734 332 0 SCE
port 5 nsew signal input
rlabel metal1 0 -48 4232 48 0 VGND
port 6 nsew ground bidirectional
rlabel metal1 0 496 4232 592 0 VPWR
port 9 nsew power bidirectional
rlabel pwell 0 50 4232 74 0 VNB
port 7 nsew ground bidirectional
rlabel nwell -38 402 4270 494 0 VPB
port 8 nsew power bidirectional
rlabel metal1 3295 76 3390 128 0 Q
port 10 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 4232 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 4232 544
string MASKHINTS_NPC 0 195 4232 269
string MASKHINTS_NSDM 0 -38 4232 203
string MASKHINTS_PSDM 0 271 4232 582
<< end >>
