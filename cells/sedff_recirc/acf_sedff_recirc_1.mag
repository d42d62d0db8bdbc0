magic
tech sky130A
magscale 1 2
timestamp 1797812139
<< nwell >>
rect -38 261 2798 582
<< pwell >>
rect 0 -17 2760 157
<< nmos >>
rect 81 47 111 131
rect 177 47 207 131
rect 273 47 303 131
rect 385 47 415 131
rect 521 47 551 131
rect 657 47 687 131
rect 753 47 783 131
rect 861 47 891 131
rect 1089 47 1119 131
rect 1185 47 1215 177
rect 1389 47 1419 131
rect 1509 47 1539 131
rect 1605 47 1635 131
rect 1717 47 1747 131
rect 1813 47 1843 131
rect 1901 47 1931 131
rect 1997 47 2027 131
rect 2109 47 2139 131
rect 2205 47 2235 131
rect 2325 47 2355 131
rect 2541 47 2571 131
rect 2637 47 2667 131
<< pmoshvt >>
rect 81 413 111 497
rect 177 413 207 497
rect 273 413 303 497
rect 385 413 415 497
rect 521 413 551 497
rect 657 413 687 497
rect 753 413 783 497
rect 861 413 891 497
rect 1089 413 1119 497
rect 1185 297 1215 497
rect 1389 413 1419 497
rect 1509 413 1539 497
rect 1605 413 1635 497
rect 1717 413 1747 497
rect 1813 413 1843 497
rect 1901 413 1931 497
rect 1997 413 2027 497
rect 2109 413 2139 497
rect 2205 413 2235 497
rect 2325 413 2355 497
rect 2541 413 2571 497
rect 2637 413 2667 497
<< ndiff >>
rect 1135 131 1185 177
rect 27 101 81 131
rect 27 67 35 101
rect 69 67 81 101
rect 27 47 81 67
rect 111 93 177 131
rect 111 59 127 93
rect 161 59 177 93
rect 111 47 177 59
rect 207 47 273 131
rect 303 101 385 131
rect 303 67 327 101
rect 361 67 385 101
rect 303 47 385 67
rect 415 101 521 131
rect 415 67 463 101
rect 497 67 521 101
rect 415 47 521 67
rect 551 47 657 131
rect 687 93 753 131
rect 687 59 703 93
rect 737 59 753 93
rect 687 47 753 59
rect 783 47 861 131
rect 891 101 969 131
rect 891 67 927 101
rect 961 67 969 101
rect 891 47 969 67
rect 1023 101 1089 131
rect 1023 67 1031 101
rect 1065 67 1089 101
rect 1023 47 1089 67
rect 1119 93 1185 131
rect 1119 59 1135 93
rect 1169 59 1185 93
rect 1119 47 1185 59
rect 1215 101 1269 177
rect 1215 67 1227 101
rect 1261 67 1269 101
rect 1215 47 1269 67
rect 1323 101 1389 131
rect 1323 67 1331 101
rect 1365 67 1389 101
rect 1323 47 1389 67
rect 1419 93 1509 131
rect 1419 59 1447 93
rect 1481 59 1509 93
rect 1419 47 1509 59
rect 1539 47 1605 131
rect 1635 101 1717 131
rect 1635 67 1659 101
rect 1693 67 1717 101
rect 1635 47 1717 67
rect 1747 47 1813 131
rect 1843 93 1901 131
rect 1843 59 1855 93
rect 1889 59 1901 93
rect 1843 47 1901 59
rect 1931 47 1997 131
rect 2027 101 2109 131
rect 2027 67 2051 101
rect 2085 67 2109 101
rect 2027 47 2109 67
rect 2139 47 2205 131
rect 2235 93 2325 131
rect 2235 59 2263 93
rect 2297 59 2325 93
rect 2235 47 2325 59
rect 2355 101 2421 131
rect 2355 67 2379 101
rect 2413 67 2421 101
rect 2355 47 2421 67
rect 2475 101 2541 131
rect 2475 67 2483 101
rect 2517 67 2541 101
rect 2475 47 2541 67
rect 2571 93 2637 131
rect 2571 59 2587 93
rect 2621 59 2637 93
rect 2571 47 2637 59
rect 2667 101 2733 131
rect 2667 67 2691 101
rect 2725 67 2733 101
rect 2667 47 2733 67
<< pdiff >>
rect 27 477 81 497
rect 27 443 35 477
rect 69 443 81 477
rect 27 413 81 443
rect 111 485 177 497
rect 111 451 127 485
rect 161 451 177 485
rect 111 413 177 451
rect 207 413 273 497
rect 303 477 385 497
rect 303 443 327 477
rect 361 443 385 477
rect 303 413 385 443
rect 415 477 521 497
rect 415 443 463 477
rect 497 443 521 477
rect 415 413 521 443
rect 551 413 657 497
rect 687 485 753 497
rect 687 451 703 485
rect 737 451 753 485
rect 687 413 753 451
rect 783 413 861 497
rect 891 477 969 497
rect 891 443 927 477
rect 961 443 969 477
rect 891 413 969 443
rect 1023 477 1089 497
rect 1023 443 1031 477
rect 1065 443 1089 477
rect 1023 413 1089 443
rect 1119 485 1185 497
rect 1119 451 1135 485
rect 1169 451 1185 485
rect 1119 413 1185 451
rect 1135 297 1185 413
rect 1215 477 1269 497
rect 1215 443 1227 477
rect 1261 443 1269 477
rect 1215 409 1269 443
rect 1323 477 1389 497
rect 1323 443 1331 477
rect 1365 443 1389 477
rect 1323 413 1389 443
rect 1419 485 1509 497
rect 1419 451 1447 485
rect 1481 451 1509 485
rect 1419 413 1509 451
rect 1539 413 1605 497
rect 1635 477 1717 497
rect 1635 443 1659 477
rect 1693 443 1717 477
rect 1635 413 1717 443
rect 1747 413 1813 497
rect 1843 485 1901 497
rect 1843 451 1855 485
rect 1889 451 1901 485
rect 1843 413 1901 451
rect 1931 413 1997 497
rect 2027 477 2109 497
rect 2027 443 2051 477
rect 2085 443 2109 477
rect 2027 413 2109 443
rect 2139 413 2205 497
rect 2235 485 2325 497
rect 2235 451 2263 485
rect 2297 451 2325 485
rect 2235 413 2325 451
rect 2355 477 2421 497
rect 2355 443 2379 477
rect 2413 443 2421 477
rect 2355 413 2421 443
rect 2475 477 2541 497
rect 2475 443 2483 477
rect 2517 443 2541 477
rect 2475 413 2541 443
rect 2571 485 2637 497
rect 2571 451 2587 485
rect 2621 451 2637 485
rect 2571 413 2637 451
rect 2667 477 2733 497
rect 2667 443 2691 477
rect 2725 443 2733 477
rect 2667 413 2733 443
rect 1215 375 1227 409
rect 1261 375 1269 409
rect 1215 297 1269 375
<< ndiffc >>
rect 35 67 69 101
rect 127 59 161 93
rect 327 67 361 101
rect 463 67 497 101
rect 703 59 737 93
rect 927 67 961 101
rect 1031 67 1065 101
rect 1135 59 1169 93
rect 1227 67 1261 101
rect 1331 67 1365 101
rect 1447 59 1481 93
rect 1659 67 1693 101
rect 1855 59 1889 93
rect 2051 67 2085 101
rect 2263 59 2297 93
rect 2379 67 2413 101
rect 2483 67 2517 101
rect 2587 59 2621 93
rect 2691 67 2725 101
<< pdiffc >>
rect 35 443 69 477
rect 127 451 161 485
rect 327 443 361 477
rect 463 443 497 477
rect 703 451 737 485
rect 927 443 961 477
rect 1031 443 1065 477
rect 1135 451 1169 485
rect 1227 443 1261 477
rect 1331 443 1365 477
rect 1447 451 1481 485
rect 1659 443 1693 477
rect 1855 451 1889 485
rect 2051 443 2085 477
rect 2263 451 2297 485
rect 2379 443 2413 477
rect 2483 443 2517 477
rect 2587 451 2621 485
rect 2691 443 2725 477
rect 1227 375 1261 409
<< poly >>
rect 81 497 111 523
rect 177 497 207 523
rect 273 497 303 523
rect 385 497 415 523
rect 521 497 551 523
rect 657 497 687 523
rect 753 497 783 523
rect 861 497 891 523
rect 1089 497 1119 523
rect 1185 497 1215 523
rect 1389 497 1419 523
rect 1509 497 1539 523
rect 1605 497 1635 523
rect 1717 497 1747 523
rect 1813 497 1843 523
rect 1901 497 1931 523
rect 1997 497 2027 523
rect 2109 497 2139 523
rect 2205 497 2235 523
rect 2325 497 2355 523
rect 2541 497 2571 523
rect 2637 497 2667 523
rect 81 219 111 413
rect 177 338 207 413
rect 273 338 303 413
rect 153 322 207 338
rect 153 288 163 322
rect 197 288 207 322
rect 153 272 207 288
rect 249 322 303 338
rect 249 288 259 322
rect 293 288 303 322
rect 249 272 303 288
rect 385 338 415 413
rect 521 338 551 413
rect 657 338 687 413
rect 753 338 783 413
rect 861 338 891 413
rect 385 322 439 338
rect 385 288 395 322
rect 429 288 439 322
rect 385 272 439 288
rect 521 322 575 338
rect 521 288 531 322
rect 565 288 575 322
rect 521 272 575 288
rect 657 322 711 338
rect 657 288 667 322
rect 701 288 711 322
rect 657 272 711 288
rect 753 322 807 338
rect 753 288 763 322
rect 797 288 807 322
rect 753 272 807 288
rect 849 322 903 338
rect 849 288 859 322
rect 893 288 903 322
rect 849 272 903 288
rect 81 203 207 219
rect 81 169 127 203
rect 161 169 207 203
rect 81 153 207 169
rect 81 131 111 153
rect 177 131 207 153
rect 273 131 303 272
rect 385 203 439 219
rect 385 169 395 203
rect 429 169 439 203
rect 385 153 439 169
rect 521 203 575 219
rect 521 169 531 203
rect 565 169 575 203
rect 521 153 575 169
rect 385 131 415 153
rect 521 131 551 153
rect 657 131 687 272
rect 753 131 783 272
rect 1089 265 1119 413
rect 1389 338 1419 413
rect 1509 338 1539 413
rect 1389 322 1443 338
rect 1185 265 1215 297
rect 1389 288 1399 322
rect 1433 288 1443 322
rect 1389 272 1443 288
rect 1485 322 1539 338
rect 1485 288 1495 322
rect 1529 288 1539 322
rect 1485 272 1539 288
rect 1089 249 1143 265
rect 849 203 903 219
rect 849 169 859 203
rect 893 169 903 203
rect 849 153 903 169
rect 1089 215 1099 249
rect 1133 215 1143 249
rect 1089 199 1143 215
rect 1185 249 1239 265
rect 1185 215 1195 249
rect 1229 215 1239 249
rect 1185 199 1239 215
rect 861 131 891 153
rect 1089 131 1119 199
rect 1185 177 1215 199
rect 1389 131 1419 272
rect 1605 219 1635 413
rect 1485 203 1539 219
rect 1485 169 1495 203
rect 1529 169 1539 203
rect 1485 153 1539 169
rect 1581 203 1635 219
rect 1581 169 1591 203
rect 1625 169 1635 203
rect 1581 153 1635 169
rect 1509 131 1539 153
rect 1605 131 1635 153
rect 1717 338 1747 413
rect 1813 338 1843 413
rect 1901 338 1931 413
rect 1997 338 2027 413
rect 1717 322 1771 338
rect 1717 288 1727 322
rect 1761 288 1771 322
rect 1717 272 1771 288
rect 1813 322 1931 338
rect 1813 288 1855 322
rect 1889 288 1931 322
rect 1813 272 1931 288
rect 1973 322 2027 338
rect 1973 288 1983 322
rect 2017 288 2027 322
rect 1973 272 2027 288
rect 1717 131 1747 272
rect 1813 203 1931 219
rect 1813 169 1855 203
rect 1889 169 1931 203
rect 1813 153 1931 169
rect 1813 131 1843 153
rect 1901 131 1931 153
rect 1997 131 2027 272
rect 2109 219 2139 413
rect 2205 338 2235 413
rect 2325 338 2355 413
rect 2205 322 2259 338
rect 2205 288 2215 322
rect 2249 288 2259 322
rect 2205 272 2259 288
rect 2301 322 2355 338
rect 2301 288 2311 322
rect 2345 288 2355 322
rect 2301 272 2355 288
rect 2109 203 2163 219
rect 2109 169 2119 203
rect 2153 169 2163 203
rect 2109 153 2163 169
rect 2205 203 2259 219
rect 2205 169 2215 203
rect 2249 169 2259 203
rect 2205 153 2259 169
rect 2109 131 2139 153
rect 2205 131 2235 153
rect 2325 131 2355 272
rect 2541 338 2571 413
rect 2541 322 2595 338
rect 2541 288 2551 322
rect 2585 288 2595 322
rect 2541 272 2595 288
rect 2541 131 2571 272
rect 2637 219 2667 413
rect 2613 203 2667 219
rect 2613 169 2623 203
rect 2657 169 2667 203
rect 2613 153 2667 169
rect 2637 131 2667 153
rect 81 21 111 47
rect 177 21 207 47
rect 273 21 303 47
rect 385 21 415 47
rect 521 21 551 47
rect 657 21 687 47
rect 753 21 783 47
rect 861 21 891 47
rect 1089 21 1119 47
rect 1185 21 1215 47
rect 1389 21 1419 47
rect 1509 21 1539 47
rect 1605 21 1635 47
rect 1717 21 1747 47
rect 1813 21 1843 47
rect 1901 21 1931 47
rect 1997 21 2027 47
rect 2109 21 2139 47
rect 2205 21 2235 47
rect 2325 21 2355 47
rect 2541 21 2571 47
rect 2637 21 2667 47
<< polycont >>
rect 163 288 197 322
rect 259 288 293 322
rect 395 288 429 322
rect 531 288 565 322
rect 667 288 701 322
rect 763 288 797 322
rect 859 288 893 322
rect 127 169 161 203
rect 395 169 429 203
rect 531 169 565 203
rect 1399 288 1433 322
rect 1495 288 1529 322
rect 859 169 893 203
rect 1099 215 1133 249
rect 1195 215 1229 249
rect 1495 169 1529 203
rect 1591 169 1625 203
rect 1727 288 1761 322
rect 1855 288 1889 322
rect 1983 288 2017 322
rect 1855 169 1889 203
rect 2215 288 2249 322
rect 2311 288 2345 322
rect 2119 169 2153 203
rect 2215 169 2249 203
rect 2551 288 2585 322
rect 2623 169 2657 203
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
rect 2731 527 2760 561
rect 35 477 69 493
rect 35 307 69 443
rect 127 485 161 527
rect 127 435 161 451
rect 327 477 361 493
rect 163 322 197 338
rect 35 288 163 307
rect 35 273 197 288
rect 35 119 69 273
rect 163 272 197 273
rect 259 323 293 338
rect 259 272 293 288
rect 127 203 161 219
rect 65 101 69 119
rect 35 51 69 67
rect 127 93 161 109
rect 127 17 161 59
rect 327 101 361 425
rect 463 477 497 493
rect 395 322 429 338
rect 395 287 429 288
rect 395 203 429 219
rect 327 51 361 67
rect 463 119 497 443
rect 703 485 737 527
rect 703 435 737 451
rect 927 477 961 493
rect 531 322 565 338
rect 531 287 565 288
rect 667 322 701 357
rect 531 277 633 287
rect 531 253 599 277
rect 667 272 701 288
rect 763 322 797 357
rect 763 272 797 288
rect 859 325 893 338
rect 859 272 893 288
rect 599 219 633 243
rect 531 203 565 219
rect 599 203 893 219
rect 599 185 859 203
rect 531 153 565 169
rect 859 153 893 169
rect 927 119 961 443
rect 1031 477 1065 493
rect 1031 269 1065 443
rect 1135 485 1169 527
rect 1135 435 1169 451
rect 1227 477 1261 493
rect 1227 409 1261 443
rect 1331 477 1365 493
rect 1261 375 1297 393
rect 1227 359 1297 375
rect 1263 323 1297 359
rect 1047 235 1065 269
rect 463 101 481 119
rect 703 93 737 109
rect 463 51 497 67
rect 703 17 737 59
rect 927 51 961 67
rect 1031 101 1065 235
rect 1099 255 1133 265
rect 1099 199 1133 215
rect 1195 249 1229 265
rect 1331 249 1365 443
rect 1447 485 1481 527
rect 1447 435 1481 451
rect 1659 477 1693 493
rect 1659 391 1693 443
rect 1855 485 1889 527
rect 2051 477 2085 493
rect 1855 435 1889 451
rect 1399 322 1433 357
rect 1399 272 1433 288
rect 1495 322 1529 338
rect 1495 272 1529 281
rect 1229 215 1295 233
rect 1195 199 1295 215
rect 1261 193 1295 199
rect 1331 193 1365 215
rect 1261 159 1365 193
rect 1031 51 1065 67
rect 1135 93 1169 109
rect 1135 17 1169 59
rect 1227 51 1261 67
rect 1331 101 1365 159
rect 1495 203 1529 219
rect 1591 203 1625 219
rect 1591 117 1625 169
rect 1331 51 1365 67
rect 1447 93 1481 109
rect 1615 83 1625 117
rect 1659 101 1693 357
rect 1727 322 1761 338
rect 1727 249 1761 288
rect 1855 322 1889 338
rect 1983 322 2017 425
rect 1889 295 1933 307
rect 1889 288 1899 295
rect 1855 272 1899 288
rect 1983 272 2017 288
rect 2051 305 2085 443
rect 2263 485 2297 527
rect 2263 435 2297 451
rect 2379 477 2413 493
rect 2215 322 2249 337
rect 2215 272 2249 288
rect 2311 322 2345 338
rect 1847 203 1889 219
rect 1813 185 1855 203
rect 1855 153 1889 169
rect 1447 17 1481 59
rect 1659 51 1693 67
rect 1855 93 1889 109
rect 1855 17 1889 59
rect 2051 101 2085 271
rect 2119 203 2153 219
rect 2119 117 2153 169
rect 2215 203 2249 219
rect 2215 153 2249 169
rect 2379 125 2413 443
rect 2263 93 2297 109
rect 2051 51 2085 67
rect 2263 17 2297 59
rect 2379 51 2413 67
rect 2483 477 2517 493
rect 2483 401 2517 443
rect 2587 485 2621 527
rect 2587 435 2621 451
rect 2691 477 2725 493
rect 2483 203 2517 367
rect 2551 323 2585 338
rect 2551 272 2585 288
rect 2623 203 2657 219
rect 2483 169 2623 203
rect 2483 101 2517 169
rect 2623 153 2657 169
rect 2691 211 2725 443
rect 2483 51 2517 67
rect 2587 93 2621 109
rect 2587 17 2621 59
rect 2691 101 2725 177
rect 2691 51 2725 67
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
rect 2731 -17 2760 17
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
rect 327 443 361 459
rect 327 425 361 443
rect 259 322 293 323
rect 259 289 293 322
rect 127 169 161 187
rect 127 153 161 169
rect 31 101 65 119
rect 31 85 35 101
rect 35 85 65 101
rect 395 253 429 287
rect 395 169 429 187
rect 395 153 429 169
rect 667 357 701 391
rect 599 243 633 277
rect 763 357 797 391
rect 859 322 893 325
rect 859 291 893 322
rect 531 169 565 203
rect 1263 289 1297 323
rect 1013 235 1047 269
rect 481 101 515 119
rect 481 85 497 101
rect 497 85 515 101
rect 927 101 961 119
rect 927 85 961 101
rect 1099 249 1133 255
rect 1099 221 1133 249
rect 1399 357 1433 391
rect 1659 357 1693 391
rect 1495 288 1529 315
rect 1495 281 1529 288
rect 1331 215 1365 249
rect 1227 101 1261 119
rect 1227 85 1261 101
rect 1495 169 1529 183
rect 1495 149 1529 169
rect 1581 83 1615 117
rect 1983 425 2017 459
rect 1899 261 1933 295
rect 2051 271 2085 305
rect 2215 337 2249 371
rect 2311 288 2345 305
rect 2311 271 2345 288
rect 1727 215 1761 249
rect 1813 203 1847 237
rect 2215 169 2249 203
rect 2119 83 2153 117
rect 2379 101 2413 125
rect 2379 91 2413 101
rect 2483 367 2517 401
rect 2551 322 2585 323
rect 2551 289 2585 322
rect 2691 177 2725 211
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
<< metal1 >>
rect 0 561 2760 592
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
rect 2731 527 2760 561
rect 0 496 2760 527
rect 315 459 373 465
rect 315 425 327 459
rect 361 456 373 459
rect 1971 459 2029 465
rect 1971 456 1983 459
rect 361 428 1983 456
rect 361 425 373 428
rect 315 419 373 425
rect 1971 425 1983 428
rect 2017 425 2029 459
rect 1971 419 2029 425
rect 2471 401 2529 407
rect 655 391 722 400
rect 2471 398 2483 401
rect 655 357 667 391
rect 701 357 722 391
rect 655 348 722 357
rect 751 391 809 397
rect 751 357 763 391
rect 797 388 809 391
rect 1387 391 1445 397
rect 1387 388 1399 391
rect 797 360 1399 388
rect 797 357 809 360
rect 751 351 809 357
rect 1387 357 1399 360
rect 1433 388 1445 391
rect 1647 391 1705 397
rect 1647 388 1659 391
rect 1433 360 1659 388
rect 1433 357 1445 360
rect 1387 351 1445 357
rect 1647 357 1659 360
rect 1693 357 1705 391
rect 2203 376 2261 377
rect 2442 376 2483 398
rect 2203 371 2483 376
rect 2203 368 2215 371
rect 1647 351 1705 357
rect 1808 340 2215 368
rect 198 323 305 332
rect 862 331 1116 332
rect 198 289 259 323
rect 293 289 305 323
rect 847 325 1116 331
rect 198 280 305 289
rect 383 287 441 293
rect 383 253 395 287
rect 429 253 441 287
rect 847 291 859 325
rect 893 304 1116 325
rect 1251 323 1309 329
rect 1251 320 1263 323
rect 893 291 905 304
rect 847 285 905 291
rect 383 252 441 253
rect 130 247 441 252
rect 587 277 645 283
rect 130 224 426 247
rect 587 243 599 277
rect 633 274 645 277
rect 633 256 818 274
rect 1001 269 1059 275
rect 1001 256 1013 269
rect 633 246 1013 256
rect 633 243 645 246
rect 587 237 645 243
rect 790 235 1013 246
rect 1047 235 1059 269
rect 1088 264 1116 304
rect 1224 289 1263 320
rect 1297 289 1309 323
rect 1224 283 1309 289
rect 1483 315 1541 321
rect 790 229 1059 235
rect 1087 255 1182 264
rect 790 228 1044 229
rect 144 196 172 224
rect 1087 221 1099 255
rect 1133 221 1182 255
rect 1087 212 1182 221
rect 519 203 577 209
rect 106 187 173 196
rect 106 153 127 187
rect 161 153 173 187
rect 106 144 173 153
rect 383 187 441 193
rect 383 153 395 187
rect 429 153 441 187
rect 519 169 531 203
rect 565 200 577 203
rect 1087 200 1130 212
rect 565 172 1130 200
rect 565 169 577 172
rect 519 163 577 169
rect 383 147 441 153
rect 19 119 77 125
rect 19 85 31 119
rect 65 116 77 119
rect 396 116 424 147
rect 1224 128 1252 283
rect 1483 281 1495 315
rect 1529 312 1541 315
rect 1808 312 1836 340
rect 2203 337 2215 340
rect 2249 367 2483 371
rect 2517 367 2529 401
rect 2249 361 2529 367
rect 2249 348 2470 361
rect 2249 337 2261 348
rect 2203 331 2261 337
rect 1529 288 1836 312
rect 2498 323 2597 332
rect 2039 305 2097 311
rect 1887 295 1945 301
rect 1529 284 1844 288
rect 1529 281 1541 284
rect 1483 275 1541 281
rect 1319 249 1377 255
rect 1319 215 1331 249
rect 1365 246 1377 249
rect 1715 249 1773 255
rect 1715 248 1727 249
rect 1570 246 1727 248
rect 1365 220 1727 246
rect 1365 218 1598 220
rect 1365 215 1377 218
rect 1319 209 1377 215
rect 1715 215 1727 220
rect 1761 215 1773 249
rect 1808 243 1844 284
rect 1887 261 1899 295
rect 1933 292 1945 295
rect 1933 261 1948 292
rect 2039 271 2051 305
rect 2085 302 2097 305
rect 2299 305 2357 311
rect 2299 302 2311 305
rect 2085 274 2311 302
rect 2085 271 2097 274
rect 2039 265 2097 271
rect 2299 271 2311 274
rect 2345 271 2357 305
rect 2498 289 2551 323
rect 2585 289 2597 323
rect 2498 280 2597 289
rect 2299 265 2357 271
rect 1887 255 1948 261
rect 1715 209 1773 215
rect 1801 237 1859 243
rect 1801 203 1813 237
rect 1847 203 1859 237
rect 1801 197 1859 203
rect 1920 200 1948 255
rect 2679 211 2737 217
rect 2203 208 2261 209
rect 2679 208 2691 211
rect 2203 203 2691 208
rect 2203 200 2215 203
rect 1483 183 1541 189
rect 1483 149 1495 183
rect 1529 180 1541 183
rect 1529 166 1760 180
rect 1920 172 2215 200
rect 1920 166 1948 172
rect 1529 152 1948 166
rect 2203 169 2215 172
rect 2249 180 2691 203
rect 2249 169 2261 180
rect 2679 177 2691 180
rect 2725 177 2737 211
rect 2679 171 2737 177
rect 2203 163 2261 169
rect 1529 149 1541 152
rect 1483 143 1541 149
rect 1732 138 1948 152
rect 469 119 527 125
rect 469 116 481 119
rect 65 88 426 116
rect 466 88 481 116
rect 65 85 77 88
rect 19 79 77 85
rect 469 85 481 88
rect 515 116 527 119
rect 915 119 973 125
rect 915 116 927 119
rect 515 88 927 116
rect 515 85 527 88
rect 469 79 527 85
rect 915 85 927 88
rect 961 85 973 119
rect 915 79 973 85
rect 1210 119 1274 128
rect 2367 125 2425 131
rect 1210 85 1227 119
rect 1261 85 1274 119
rect 1210 76 1274 85
rect 1569 117 1627 123
rect 1569 83 1581 117
rect 1615 110 1627 117
rect 2107 122 2165 123
rect 2367 122 2379 125
rect 2107 117 2379 122
rect 2107 110 2119 117
rect 1615 83 2119 110
rect 2153 94 2379 117
rect 2153 83 2165 94
rect 2367 91 2379 94
rect 2413 91 2425 125
rect 2367 85 2425 91
rect 1569 82 2165 83
rect 1569 77 1627 82
rect 2107 77 2165 82
rect 0 17 2760 48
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
rect 2731 -17 2760 17
rect 0 -48 2760 -17
<< labels >>
rlabel metal1 2498 280 2597 332 0 CLK
port 1 nsew clock input
rlabel metal1 655 348 722 400 0 D
port 2 nsew signal input
rlabel metal1 1087 212 1182 264 0 DE
port 3 nsew signal input
rlabel metal1 198 280 305 332 0 SCD
port 4 nsew signal input
rlabel metal1 106 144 173 196 0 SCE
port 5 nsew signal input
rlabel metal1 0 -48 2760 48 0 VGND
port 6 nsew ground bidirectional
rlabel metal1 0 496 2760 592 0 VPWR
port 9 nsew power bidirectional
rlabel pwell 0 50 2760 74 0 VNB
port 7 nsew ground bidirectional
rlabel nwell -38 402 2798 494 0 VPB
port 8 nsew power bidirectional
rlabel metal1 1210 76 1274 128 0 Q
port 10 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 2760 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 2760 544
string MASKHINTS_NPC 0 195 2760 269
string MASKHINTS_NSDM 0 -38 2760 203
string MASKHINTS_PSDM 0 271 2760 582
<< end >>
