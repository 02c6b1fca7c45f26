# Pin-access cases for tests/test_lef_pinaccess.py: a 1.44 x 4.20 test cell PA with rails and
# two signal pins on Metal1 (rectangles in um, cell-relative). Metal2 tracks x = 0.24, 0.72, 1.20.
# Via1 0.19, landing 0.21 x 0.29 (V1.c 0.01, V1.c1 0.05); two vias on one track need 0.41 in y.
Y: [1.095, 0.80, 1.305, 3.40]           # a roomy output on track 1.20, same in every case
cases:
  vertical_just_inside:    {A: [0.615, 1.50, 0.825, 2.20], ok: true,  points: 2}   # 0.21 x 0.70 on 0.72
  vertical_narrow:         {A: [0.620, 1.50, 0.825, 2.20], ok: false, points: 0}   # 0.205 wide
  vertical_short:          {A: [0.615, 1.50, 0.825, 2.195], ok: false, points: 1}  # 0.695 tall
  off_track:               {A: [0.375, 1.50, 0.585, 2.20], ok: false, points: 0}   # centred at 0.48, between tracks
  horizontal_two_tracks:   {A: [0.095, 1.80, 0.865, 2.01], ok: true,  points: 2}   # end caps left/right at 0.24 and 0.72
  horizontal_one_short:    {A: [0.100, 1.80, 0.865, 2.01], ok: false, points: 1}   # 0.005 short of the 0.24 end cap
  horizontal_thin:         {A: [0.095, 1.80, 0.865, 2.005], ok: false, points: 0}  # 0.205 tall
