* ring oscillator: three stages and their fine banks
.subckt ring x0 x1 x2 en14 en13 en12 en11 en10 en9 en8 en7 en6 en5 en4 en3 en2 en1 en0
+ f8 f7 f6 f5 f4 f3 f2 f1 f0 vdd vss
Xstage0 x0 x1 en14 en13 en12 en11 en10 en9 en8 en7 en6 en5 en4 en3 en2 en1 en0 vdd vss ringstage
Xstage1 x1 x2 en14 en13 en12 en11 en10 en9 en8 en7 en6 en5 en4 en3 en2 en1 en0 vdd vss ringstage
Xstage2 x2 x0 en14 en13 en12 en11 en10 en9 en8 en7 en6 en5 en4 en3 en2 en1 en0 vdd vss ringstage
Xbank0 x0 f8 f7 f6 f5 f4 f3 f2 f1 f0 vdd vss finebank
Xbank1 x1 f8 f7 f6 f5 f4 f3 f2 f1 f0 vdd vss finebank
Xbank2 x2 f8 f7 f6 f5 f4 f3 f2 f1 f0 vdd vss finebank
.ends
