# Trim: a third run overshot where the coarse code changed

On the extracted front end the trim at tt went from code 27/51 (+0.09%) to 28/10 and landed at -0.37%. The search
chose the new code from the nominal unit sizes, and the drawn coarse step from 27 to 28 is about 40% larger than
its nominal 11.5 fF, because two small bits turn off and a larger one on, each with its bottom-plate parasitic.

The search now keeps the coarse code and moves the fine code alone while the fine bank reaches the predicted
capacitance, so the slope between runs is the fine bank's own. The same trim then went from 27/38 to 27/51 and
27/56 and ended at 0.012%. The pass tolerance is half the largest fine step of the drawn bank (0.06%).
