magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 682 582
<< pwell >>
rect 0 -17 644 191
<< pmos >>
rect 88 297 118 432
rect 174 297 204 432
rect 260 297 290 432
rect 369 297 399 432
rect 455 297 485 432
<< nmoslvt >>
rect 88 74 118 158
rect 174 74 204 158
rect 260 74 290 158
rect 369 74 399 158
rect 455 74 485 158
<< ndiff >>
rect 27 146 88 158
rect 27 86 35 146
rect 69 86 88 146
rect 27 74 88 86
rect 118 146 174 158
rect 118 86 129 146
rect 163 86 174 146
rect 118 74 174 86
rect 204 146 260 158
rect 204 86 215 146
rect 249 86 260 146
rect 204 74 260 86
rect 290 74 369 158
rect 399 146 455 158
rect 399 86 410 146
rect 444 86 455 146
rect 399 74 455 86
rect 485 146 538 158
rect 485 86 496 146
rect 530 86 538 146
rect 485 74 538 86
<< pdiff >>
rect 27 420 88 432
rect 27 357 35 420
rect 69 357 88 420
rect 27 297 88 357
rect 118 420 174 432
rect 118 357 129 420
rect 163 357 174 420
rect 118 297 174 357
rect 204 420 260 432
rect 204 357 215 420
rect 249 357 260 420
rect 204 297 260 357
rect 290 297 369 432
rect 399 420 455 432
rect 399 309 410 420
rect 444 309 455 420
rect 399 297 455 309
rect 485 420 538 432
rect 485 309 496 420
rect 530 309 538 420
rect 485 297 538 309
<< ndiffc >>
rect 35 86 69 146
rect 129 86 163 146
rect 215 86 249 146
rect 410 86 444 146
rect 496 86 530 146
<< pdiffc >>
rect 35 357 69 420
rect 129 357 163 420
rect 215 357 249 420
rect 410 309 444 420
rect 496 309 530 420
<< poly >>
rect 88 432 118 458
rect 174 432 204 458
rect 260 432 290 458
rect 369 432 399 458
rect 455 432 485 458
rect 88 249 118 297
rect 174 249 204 297
rect 260 249 290 297
rect 369 255 399 297
rect 66 239 132 249
rect 66 205 82 239
rect 116 205 132 239
rect 66 195 132 205
rect 174 239 290 249
rect 174 205 214 239
rect 248 205 290 239
rect 174 195 290 205
rect 88 158 118 195
rect 174 158 204 195
rect 260 158 290 195
rect 332 239 399 255
rect 332 205 342 239
rect 376 205 399 239
rect 332 189 399 205
rect 369 158 399 189
rect 455 249 485 297
rect 455 239 544 249
rect 455 205 494 239
rect 528 205 544 239
rect 455 195 544 205
rect 455 158 485 195
rect 88 48 118 74
rect 174 48 204 74
rect 260 48 290 74
rect 369 48 399 74
rect 455 48 485 74
<< polycont >>
rect 82 205 116 239
rect 214 205 248 239
rect 342 205 376 239
rect 494 205 528 239
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 644 561
rect 35 420 69 527
rect 35 341 69 357
rect 129 420 163 436
rect 129 341 163 357
rect 215 420 249 527
rect 215 341 249 357
rect 410 420 444 436
rect 82 273 376 307
rect 82 239 116 273
rect 342 239 376 273
rect 66 205 82 239
rect 116 205 132 239
rect 198 205 214 239
rect 248 205 264 239
rect 342 189 376 205
rect 35 146 69 162
rect 35 17 69 86
rect 129 146 163 162
rect 129 70 163 82
rect 215 146 249 162
rect 215 17 249 86
rect 410 146 444 309
rect 496 420 530 436
rect 496 293 530 309
rect 478 205 494 239
rect 528 205 544 239
rect 410 70 444 86
rect 496 146 530 162
rect 496 70 530 82
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 644 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 129 380 163 414
rect 129 86 163 116
rect 129 82 163 86
rect 496 380 530 414
rect 496 86 530 116
rect 496 82 530 86
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
<< metal1 >>
rect 0 561 644 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 644 561
rect 0 496 644 527
rect 117 414 542 420
rect 117 380 129 414
rect 163 380 496 414
rect 530 380 542 414
rect 117 374 542 380
rect 117 116 542 122
rect 117 82 129 116
rect 163 82 496 116
rect 530 82 542 116
rect 117 76 542 82
rect 0 17 644 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 644 17
rect 0 -48 644 -17
<< labels >>
rlabel metal1 29 527 63 561 0 VPWR
port 7 nsew power bidirectional abutment
rlabel metal1 29 -17 63 17 0 VGND
port 4 nsew ground bidirectional abutment
rlabel nwell 29 527 63 561 0 VPB
port 6 nsew power bidirectional
rlabel pwell 29 -17 63 17 0 VNB
port 5 nsew ground bidirectional
rlabel locali 198 205 264 239 0 A
port 1 nsew signal input
rlabel locali 82 273 376 307 0 B
port 2 nsew signal input
rlabel locali 478 205 544 239 0 CIN
port 3 nsew signal input
rlabel locali 410 190 444 280 0 COUT_N
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 644 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 644 203
string MASKHINTS_PSDM 0 271 644 582
string MASKHINTS_HVTP 0 468 644 544
<< end >>
