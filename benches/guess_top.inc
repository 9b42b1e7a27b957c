* ==============================================================================
* guess_top.inc  -  operating-point start, slow_cold : tt : fast_hot by vdd
* ==============================================================================
* Written by scripts/op_guess.py; edit that script, not this file.
.param op_0000={vdd < 1.14 ? 0.0000 : vdd < 1.26 ? 0.0000 : 0.0000}
.param op_0001={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0002={vdd < 1.14 ? 0.0000 : vdd < 1.26 ? 0.0000 : 0.0000}
.param op_0003={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0004={vdd < 1.14 ? 0.0000 : vdd < 1.26 ? 0.0000 : 0.0000}
.param op_0005={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0006={vdd < 1.14 ? 0.3928 : vdd < 1.26 ? 0.4423 : 0.4951}
.param op_0007={vdd < 1.14 ? 0.3928 : vdd < 1.26 ? 0.4425 : 0.4952}
.param op_0008={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0009={vdd < 1.14 ? 0.0000 : vdd < 1.26 ? 0.0000 : 0.0000}
.param op_0010={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0011={vdd < 1.14 ? 0.3023 : vdd < 1.26 ? 0.1946 : 0.0604}
.param op_0012={vdd < 1.14 ? 0.2898 : vdd < 1.26 ? 0.1788 : 0.0447}
.param op_0013={vdd < 1.14 ? 0.2720 : vdd < 1.26 ? 0.2149 : 0.1506}
.param op_0014={vdd < 1.14 ? 0.6513 : vdd < 1.26 ? 0.8230 : 1.0051}
.param op_0015={vdd < 1.14 ? 0.5400 : vdd < 1.26 ? 0.6000 : 0.6600}
.param op_0016={vdd < 1.14 ? 0.3943 : vdd < 1.26 ? 0.4453 : 0.4992}
.param op_0017={vdd < 1.14 ? 0.2506 : vdd < 1.26 ? 0.1920 : 0.1279}
.param op_0018={vdd < 1.14 ? 0.5802 : vdd < 1.26 ? 0.6676 : 0.7655}
.param op_0019={vdd < 1.14 ? 0.2510 : vdd < 1.26 ? 0.1925 : 0.1307}
.param op_0020={vdd < 1.14 ? 0.4655 : vdd < 1.26 ? 0.5468 : 0.6407}
.param op_0021={vdd < 1.14 ? 0.3976 : vdd < 1.26 ? 0.4518 : 0.5095}
.param op_0022={vdd < 1.14 ? 0.2892 : vdd < 1.26 ? 0.2438 : 0.1935}
.param op_0023={vdd < 1.14 ? 0.2763 : vdd < 1.26 ? 0.2115 : 0.1388}
.param op_0024={vdd < 1.14 ? 0.7587 : vdd < 1.26 ? 0.7515 : 0.7322}
.param op_0025={vdd < 1.14 ? 0.8522 : vdd < 1.26 ? 0.7402 : 0.5945}
.param op_0026={vdd < 1.14 ? 0.8114 : vdd < 1.26 ? 0.7447 : 0.6452}
.param op_0027={vdd < 1.14 ? 0.6660 : vdd < 1.26 ? 0.7691 : 0.8594}
.param op_0028={vdd < 1.14 ? 0.7041 : vdd < 1.26 ? 0.7615 : 0.8057}
.param op_0029={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0030={vdd < 1.14 ? 0.2712 : vdd < 1.26 ? 0.2132 : 0.1480}
.param op_0031={vdd < 1.14 ? 0.2179 : vdd < 1.26 ? 0.3648 : 0.5344}
.param op_0032={vdd < 1.14 ? 0.1026 : vdd < 1.26 ? 0.2433 : 0.4066}
.param op_0033={vdd < 1.14 ? 0.7599 : vdd < 1.26 ? 0.7533 : 0.7354}
.param op_0034={vdd < 1.14 ? 0.1759 : vdd < 1.26 ? 0.1305 : 0.0790}
.param op_0035={vdd < 1.14 ? 0.5396 : vdd < 1.26 ? 0.5979 : 0.6531}
.param op_0036={vdd < 1.14 ? 0.7895 : vdd < 1.26 ? 0.7889 : 0.7670}
.param op_0037={vdd < 1.14 ? 0.1765 : vdd < 1.26 ? 0.1310 : 0.0795}
.param op_0038={vdd < 1.14 ? 0.3956 : vdd < 1.26 ? 0.4448 : 0.4936}
.param op_0039={vdd < 1.14 ? 0.6449 : vdd < 1.26 ? 0.6354 : 0.6073}
.param op_0040={vdd < 1.14 ? 0.6537 : vdd < 1.26 ? 0.8237 : 1.0055}
.param op_0041={vdd < 1.14 ? 0.2724 : vdd < 1.26 ? 0.2152 : 0.1507}
.param op_0042={vdd < 1.14 ? 0.6530 : vdd < 1.26 ? 0.8258 : 1.0095}
.param op_0043={vdd < 1.14 ? 0.2163 : vdd < 1.26 ? 0.3647 : 0.5424}
.param op_0044={vdd < 1.14 ? 0.1013 : vdd < 1.26 ? 0.2438 : 0.4205}
.param op_0045={vdd < 1.14 ? 0.0556 : vdd < 1.26 ? 0.0654 : 0.0796}
.param op_0046={vdd < 1.14 ? 0.0476 : vdd < 1.26 ? 0.0561 : 0.0682}
.param op_0047={vdd < 1.14 ? 0.0397 : vdd < 1.26 ? 0.0467 : 0.0568}
.param op_0048={vdd < 1.14 ? 0.0318 : vdd < 1.26 ? 0.0374 : 0.0455}
.param op_0049={vdd < 1.14 ? 0.0238 : vdd < 1.26 ? 0.0280 : 0.0341}
.param op_0050={vdd < 1.14 ? 0.0159 : vdd < 1.26 ? 0.0187 : 0.0227}
.param op_0051={vdd < 1.14 ? 0.0079 : vdd < 1.26 ? 0.0093 : 0.0114}
.param op_0052={vdd < 1.14 ? 0.0635 : vdd < 1.26 ? 0.0748 : 0.0909}
.param op_0053={vdd < 1.14 ? 0.8931 : vdd < 1.26 ? 0.7357 : 0.5439}
.param op_0054={vdd < 1.14 ? 0.7705 : vdd < 1.26 ? 0.7493 : 0.6958}
.param op_0055={vdd < 1.14 ? 0.6279 : vdd < 1.26 ? 0.7767 : 0.9132}
.param op_0056={vdd < 1.14 ? 0.7422 : vdd < 1.26 ? 0.7539 : 0.7519}
.param op_0057={vdd < 1.14 ? 0.5485 : vdd < 1.26 ? 0.4292 : 0.2930}
.param op_0058={vdd < 1.14 ? 0.2526 : vdd < 1.26 ? 0.4751 : 0.7225}
.param op_0059={vdd < 1.14 ? 0.2463 : vdd < 1.26 ? 0.2457 : 0.2014}
.param op_0060={vdd < 1.14 ? 0.0000 : vdd < 1.26 ? 0.0001 : 0.0010}
.param op_0061={vdd < 1.14 ? 0.2454 : vdd < 1.26 ? 0.1967 : 0.1404}
.param op_0062={vdd < 1.14 ? 0.7213 : vdd < 1.26 ? 0.9277 : 1.1638}
.param op_0063={vdd < 1.14 ? 0.7678 : vdd < 1.26 ? 0.8523 : 0.9402}
.param op_0064={vdd < 1.14 ? 0.4079 : vdd < 1.26 ? 0.4523 : 0.5002}
.param op_0065={vdd < 1.14 ? 0.2989 : vdd < 1.26 ? 0.2562 : 0.2076}
.param op_0066={vdd < 1.14 ? 0.3947 : vdd < 1.26 ? 0.4459 : 0.4997}
.param op_0067={vdd < 1.14 ? 0.0000 : vdd < 1.26 ? 0.0000 : 0.0000}
.param op_0068={vdd < 1.14 ? 0.0000 : vdd < 1.26 ? 0.0000 : 0.0000}
.param op_0069={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0070={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0071={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0072={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0073={vdd < 1.14 ? 0.0412 : vdd < 1.26 ? 0.0486 : 0.0551}
.param op_0074={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0075={vdd < 1.14 ? 0.0415 : vdd < 1.26 ? 0.0492 : 0.0557}
.param op_0076={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0077={vdd < 1.14 ? 0.0000 : vdd < 1.26 ? 0.0000 : 0.0000}
.param op_0078={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0079={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0080={vdd < 1.14 ? 0.0000 : vdd < 1.26 ? 0.0000 : 0.0000}
.param op_0081={vdd < 1.14 ? 0.0000 : vdd < 1.26 ? 0.0000 : 0.0000}
.param op_0082={vdd < 1.14 ? 0.0000 : vdd < 1.26 ? 0.0000 : 0.0000}
.param op_0083={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0084={vdd < 1.14 ? 0.1757 : vdd < 1.26 ? 0.1903 : 0.2100}
.param op_0085={vdd < 1.14 ? 0.0000 : vdd < 1.26 ? 0.0000 : 0.0000}
.param op_0086={vdd < 1.14 ? 0.0000 : vdd < 1.26 ? 0.0000 : 0.0000}
.param op_0087={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0088={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0089={vdd < 1.14 ? 0.0000 : vdd < 1.26 ? 0.0000 : 0.0000}
.param op_0090={vdd < 1.14 ? 0.0401 : vdd < 1.26 ? 0.0463 : 0.0526}
.param op_0091={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0092={vdd < 1.14 ? 0.0000 : vdd < 1.26 ? 0.0000 : 0.0000}
.param op_0093={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0094={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0095={vdd < 1.14 ? 0.0000 : vdd < 1.26 ? 0.0000 : 0.0000}
.param op_0096={vdd < 1.14 ? 0.0000 : vdd < 1.26 ? 0.0000 : 0.0000}
.param op_0097={vdd < 1.14 ? 0.0000 : vdd < 1.26 ? 0.0000 : 0.0000}
.param op_0098={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0099={vdd < 1.14 ? 0.1757 : vdd < 1.26 ? 0.1903 : 0.2100}
.param op_0100={vdd < 1.14 ? 0.0000 : vdd < 1.26 ? 0.0000 : 0.0000}
.param op_0101={vdd < 1.14 ? 0.0000 : vdd < 1.26 ? 0.0000 : 0.0000}
.param op_0102={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0103={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0104={vdd < 1.14 ? 0.0000 : vdd < 1.26 ? 0.0000 : 0.0000}
.param op_0105={vdd < 1.14 ? 0.0401 : vdd < 1.26 ? 0.0463 : 0.0526}
.param op_0106={vdd < 1.14 ? 0.0000 : vdd < 1.26 ? 0.0000 : 0.0000}
.param op_0107={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0108={vdd < 1.14 ? 0.0000 : vdd < 1.26 ? 0.0000 : 0.0000}
.param op_0109={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0110={vdd < 1.14 ? 0.3049 : vdd < 1.26 ? 0.2722 : 0.2397}
.param op_0111={vdd < 1.14 ? 0.3955 : vdd < 1.26 ? 0.4459 : 0.4933}
.param op_0112={vdd < 1.14 ? 0.3955 : vdd < 1.26 ? 0.4459 : 0.4933}
.param op_0113={vdd < 1.14 ? 0.3890 : vdd < 1.26 ? 0.4579 : 0.5257}
.param op_0114={vdd < 1.14 ? 0.3890 : vdd < 1.26 ? 0.4580 : 0.5257}
.param op_0115={vdd < 1.14 ? 0.6389 : vdd < 1.26 ? 0.8086 : 0.9878}
.param op_0116={vdd < 1.14 ? 0.2737 : vdd < 1.26 ? 0.2131 : 0.1452}
.param op_0117={vdd < 1.14 ? 0.7331 : vdd < 1.26 ? 0.7356 : 0.7209}
.param op_0118={vdd < 1.14 ? 0.7353 : vdd < 1.26 ? 0.7300 : 0.7105}
.param op_0119={vdd < 1.14 ? 0.7356 : vdd < 1.26 ? 0.7294 : 0.7094}
.param op_0120={vdd < 1.14 ? 0.7333 : vdd < 1.26 ? 0.7350 : 0.7197}
.param op_0121={vdd < 1.14 ? 0.7336 : vdd < 1.26 ? 0.7344 : 0.7186}
.param op_0122={vdd < 1.14 ? 0.7338 : vdd < 1.26 ? 0.7337 : 0.7174}
.param op_0123={vdd < 1.14 ? 0.7341 : vdd < 1.26 ? 0.7331 : 0.7163}
.param op_0124={vdd < 1.14 ? 0.7343 : vdd < 1.26 ? 0.7325 : 0.7151}
.param op_0125={vdd < 1.14 ? 0.7346 : vdd < 1.26 ? 0.7319 : 0.7140}
.param op_0126={vdd < 1.14 ? 0.7348 : vdd < 1.26 ? 0.7313 : 0.7128}
.param op_0127={vdd < 1.14 ? 0.7351 : vdd < 1.26 ? 0.7307 : 0.7117}
.param op_0128={vdd < 1.14 ? 0.7331 : vdd < 1.26 ? 0.7356 : 0.7209}
.param op_0129={vdd < 1.14 ? 0.7353 : vdd < 1.26 ? 0.7300 : 0.7105}
.param op_0130={vdd < 1.14 ? 0.7356 : vdd < 1.26 ? 0.7294 : 0.7094}
.param op_0131={vdd < 1.14 ? 0.7333 : vdd < 1.26 ? 0.7350 : 0.7197}
.param op_0132={vdd < 1.14 ? 0.7336 : vdd < 1.26 ? 0.7344 : 0.7186}
.param op_0133={vdd < 1.14 ? 0.7338 : vdd < 1.26 ? 0.7337 : 0.7174}
.param op_0134={vdd < 1.14 ? 0.7341 : vdd < 1.26 ? 0.7331 : 0.7163}
.param op_0135={vdd < 1.14 ? 0.7343 : vdd < 1.26 ? 0.7325 : 0.7151}
.param op_0136={vdd < 1.14 ? 0.7346 : vdd < 1.26 ? 0.7319 : 0.7140}
.param op_0137={vdd < 1.14 ? 0.7348 : vdd < 1.26 ? 0.7313 : 0.7128}
.param op_0138={vdd < 1.14 ? 0.7351 : vdd < 1.26 ? 0.7307 : 0.7117}
.param op_0139={vdd < 1.14 ? 1.0566 : vdd < 1.26 ? 1.1733 : 1.2884}
.param op_0140={vdd < 1.14 ? 1.0566 : vdd < 1.26 ? 1.1733 : 1.2884}
.param op_0141={vdd < 1.14 ? 1.0566 : vdd < 1.26 ? 1.1733 : 1.2884}
.param op_0142={vdd < 1.14 ? 1.0566 : vdd < 1.26 ? 1.1733 : 1.2884}
.param op_0143={vdd < 1.14 ? 0.7328 : vdd < 1.26 ? 0.7362 : 0.7220}
.param op_0144={vdd < 1.14 ? 0.7358 : vdd < 1.26 ? 0.7288 : 0.7082}
.param op_0145={vdd < 1.14 ? 0.7328 : vdd < 1.26 ? 0.7362 : 0.7220}
.param op_0146={vdd < 1.14 ? 0.7358 : vdd < 1.26 ? 0.7288 : 0.7082}
.param op_0147={vdd < 1.14 ? 0.3074 : vdd < 1.26 ? 0.2774 : 0.2480}
.param op_0148={vdd < 1.14 ? 0.8034 : vdd < 1.26 ? 0.8128 : 0.8130}
.param op_0149={vdd < 1.14 ? 0.8034 : vdd < 1.26 ? 0.8128 : 0.8130}
.param op_0150={vdd < 1.14 ? 0.1033 : vdd < 1.26 ? 0.2433 : 0.4009}
.param op_0151={vdd < 1.14 ? 0.1010 : vdd < 1.26 ? 0.2404 : 0.4026}
.param op_0152={vdd < 1.14 ? 0.1017 : vdd < 1.26 ? 0.2415 : 0.4020}
.param op_0153={vdd < 1.14 ? 0.3946 : vdd < 1.26 ? 0.4448 : 0.4939}
.param op_0154={vdd < 1.14 ? 0.3932 : vdd < 1.26 ? 0.4431 : 0.4948}
.param op_0155={vdd < 1.14 ? 0.3936 : vdd < 1.26 ? 0.4438 : 0.4945}
.param op_0156={vdd < 1.14 ? 0.1033 : vdd < 1.26 ? 0.2433 : 0.4009}
.param op_0157={vdd < 1.14 ? 0.1010 : vdd < 1.26 ? 0.2402 : 0.4025}
.param op_0158={vdd < 1.14 ? 0.1017 : vdd < 1.26 ? 0.2414 : 0.4020}
.param op_0159={vdd < 1.14 ? 0.3946 : vdd < 1.26 ? 0.4447 : 0.4938}
.param op_0160={vdd < 1.14 ? 0.3932 : vdd < 1.26 ? 0.4430 : 0.4948}
.param op_0161={vdd < 1.14 ? 0.3936 : vdd < 1.26 ? 0.4437 : 0.4945}
.param op_0162={vdd < 1.14 ? 0.8041 : vdd < 1.26 ? 0.8022 : 0.7867}
.param op_0163={vdd < 1.14 ? 0.1580 : vdd < 1.26 ? 0.2500 : 0.3466}
.param op_0164={vdd < 1.14 ? 0.8048 : vdd < 1.26 ? 0.8033 : 0.7885}
.param op_0165={vdd < 1.14 ? 0.0000 : vdd < 1.26 ? 0.0000 : 0.0001}
.param op_0166={vdd < 1.14 ? 0.7711 : vdd < 1.26 ? 0.7842 : 0.7835}
.param op_0167={vdd < 1.14 ? 0.3890 : vdd < 1.26 ? 0.4580 : 0.5257}
.param op_0168={vdd < 1.14 ? 0.3890 : vdd < 1.26 ? 0.4579 : 0.5257}
.param op_0169={vdd < 1.14 ? 0.2662 : vdd < 1.26 ? 0.2189 : 0.1666}
.param op_0170={vdd < 1.14 ? 0.3437 : vdd < 1.26 ? 0.2662 : 0.1718}
.param op_0171={vdd < 1.14 ? 0.2542 : vdd < 1.26 ? 0.2114 : 0.1620}
.param op_0172={vdd < 1.14 ? 0.3832 : vdd < 1.26 ? 0.2715 : 0.1729}
.param op_0173={vdd < 1.14 ? 0.8376 : vdd < 1.26 ? 0.8451 : 0.8383}
.param op_0174={vdd < 1.14 ? 0.8300 : vdd < 1.26 ? 0.8377 : 0.8319}
.param op_0175={vdd < 1.14 ? 0.8224 : vdd < 1.26 ? 0.8304 : 0.8256}
.param op_0176={vdd < 1.14 ? 0.8148 : vdd < 1.26 ? 0.8231 : 0.8192}
.param op_0177={vdd < 1.14 ? 0.8073 : vdd < 1.26 ? 0.8158 : 0.8128}
.param op_0178={vdd < 1.14 ? 0.8377 : vdd < 1.26 ? 0.8451 : 0.8379}
.param op_0179={vdd < 1.14 ? 0.8302 : vdd < 1.26 ? 0.8378 : 0.8310}
.param op_0180={vdd < 1.14 ? 0.8227 : vdd < 1.26 ? 0.8306 : 0.8242}
.param op_0181={vdd < 1.14 ? 0.8153 : vdd < 1.26 ? 0.8233 : 0.8173}
.param op_0182={vdd < 1.14 ? 0.8078 : vdd < 1.26 ? 0.8161 : 0.8105}
.param op_0183={vdd < 1.14 ? 0.2232 : vdd < 1.26 ? 0.1643 : 0.0970}
.param op_0184={vdd < 1.14 ? 0.1346 : vdd < 1.26 ? 0.1179 : 0.0961}
.param op_0185={vdd < 1.14 ? 0.3447 : vdd < 1.26 ? 0.2671 : 0.1731}
.param op_0186={vdd < 1.14 ? 0.8983 : vdd < 1.26 ? 1.0780 : 1.2762}
.param op_0187={vdd < 1.14 ? 0.8451 : vdd < 1.26 ? 0.8524 : 0.8447}
.param op_0188={vdd < 1.14 ? 0.7997 : vdd < 1.26 ? 0.8085 : 0.8064}
.param op_0189={vdd < 1.14 ? 0.8003 : vdd < 1.26 ? 0.8088 : 0.8036}
.param op_0190={vdd < 1.14 ? 0.2708 : vdd < 1.26 ? 0.2146 : 0.1524}
.param op_0191={vdd < 1.14 ? 0.5375 : vdd < 1.26 ? 0.5915 : 0.6828}
.param op_0192={vdd < 1.14 ? 0.5375 : vdd < 1.26 ? 0.5915 : 0.6828}
.param op_0193={vdd < 1.14 ? 0.6542 : vdd < 1.26 ? 0.8159 : 0.9880}
.param op_0194={vdd < 1.14 ? 0.6551 : vdd < 1.26 ? 0.8266 : 1.0073}
.param op_0195={vdd < 1.14 ? 0.2235 : vdd < 1.26 ? 0.3125 : 0.4041}
.param op_0196={vdd < 1.14 ? 0.2235 : vdd < 1.26 ? 0.3125 : 0.4041}
.param op_0197={vdd < 1.14 ? 0.3943 : vdd < 1.26 ? 0.4453 : 0.4992}
.param op_0198={vdd < 1.14 ? 0.3943 : vdd < 1.26 ? 0.4453 : 0.4992}
.param op_0199={vdd < 1.14 ? 0.3943 : vdd < 1.26 ? 0.4453 : 0.4992}
.param op_0200={vdd < 1.14 ? 0.3943 : vdd < 1.26 ? 0.4453 : 0.4992}
.param op_0201={vdd < 1.14 ? 0.3943 : vdd < 1.26 ? 0.4453 : 0.4992}
.param op_0202={vdd < 1.14 ? 0.3943 : vdd < 1.26 ? 0.4453 : 0.4992}
.param op_0203={vdd < 1.14 ? 0.3943 : vdd < 1.26 ? 0.4453 : 0.4992}
.param op_0204={vdd < 1.14 ? 0.3943 : vdd < 1.26 ? 0.4453 : 0.4992}
.param op_0205={vdd < 1.14 ? 0.3943 : vdd < 1.26 ? 0.4453 : 0.4992}
.param op_0206={vdd < 1.14 ? 0.3943 : vdd < 1.26 ? 0.4453 : 0.4992}
.param op_0207={vdd < 1.14 ? 0.3943 : vdd < 1.26 ? 0.4453 : 0.4992}
.param op_0208={vdd < 1.14 ? 0.3943 : vdd < 1.26 ? 0.4453 : 0.4992}
.param op_0209={vdd < 1.14 ? 0.3943 : vdd < 1.26 ? 0.4453 : 0.4992}
.param op_0210={vdd < 1.14 ? 0.3943 : vdd < 1.26 ? 0.4453 : 0.4992}
.param op_0211={vdd < 1.14 ? 0.2157 : vdd < 1.26 ? 0.3573 : 0.5546}
.param op_0212={vdd < 1.14 ? 0.2171 : vdd < 1.26 ? 0.3548 : 0.5158}
.param op_0213={vdd < 1.14 ? 0.2162 : vdd < 1.26 ? 0.3558 : 0.5357}
.param op_0214={vdd < 1.14 ? 0.5378 : vdd < 1.26 ? 0.5906 : 0.6707}
.param op_0215={vdd < 1.14 ? 0.5386 : vdd < 1.26 ? 0.5892 : 0.6486}
.param op_0216={vdd < 1.14 ? 0.5380 : vdd < 1.26 ? 0.5898 : 0.6615}
.param op_0217={vdd < 1.14 ? 0.2157 : vdd < 1.26 ? 0.3573 : 0.5546}
.param op_0218={vdd < 1.14 ? 0.2171 : vdd < 1.26 ? 0.3548 : 0.5158}
.param op_0219={vdd < 1.14 ? 0.2162 : vdd < 1.26 ? 0.3558 : 0.5357}
.param op_0220={vdd < 1.14 ? 0.5378 : vdd < 1.26 ? 0.5906 : 0.6707}
.param op_0221={vdd < 1.14 ? 0.5385 : vdd < 1.26 ? 0.5892 : 0.6486}
.param op_0222={vdd < 1.14 ? 0.5380 : vdd < 1.26 ? 0.5898 : 0.6615}
.param op_0223={vdd < 1.14 ? 0.7147 : vdd < 1.26 ? 0.8900 : 1.0781}
.param op_0224={vdd < 1.14 ? 0.7147 : vdd < 1.26 ? 0.8900 : 1.0781}
.param op_0225={vdd < 1.14 ? 0.3734 : vdd < 1.26 ? 0.4860 : 0.6439}
.param op_0226={vdd < 1.14 ? 0.0451 : vdd < 1.26 ? 0.0520 : 0.0624}
.param op_0227={vdd < 1.14 ? 0.0000 : vdd < 1.26 ? 0.0000 : 0.0000}
.param op_0228={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0229={vdd < 1.14 ? 0.0000 : vdd < 1.26 ? 0.0000 : 0.0000}
.param op_0230={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.nodeset v(xfe.en1)={op_0000}
.nodeset v(xfe.en1_b)={op_0001}
.nodeset v(xfe.en2)={op_0002}
.nodeset v(xfe.en2_b)={op_0003}
.nodeset v(xfe.en3)={op_0004}
.nodeset v(xfe.en3_b)={op_0005}
.nodeset v(xfe.lna_n)={op_0006}
.nodeset v(xfe.lna_p)={op_0007}
.nodeset v(xfe.rst_i)={op_0008}
.nodeset v(xfe.settle_i)={op_0009}
.nodeset v(xfe.settle_i_b)={op_0010}
.nodeset v(xfe.vb_prg)={op_0011}
.nodeset v(xfe.vb_prl)={op_0012}
.nodeset v(xfe.vbn)={op_0013}
.nodeset v(xfe.vbp)={op_0014}
.nodeset v(xfe.vcm)={op_0015}
.nodeset v(xfe.vg_ref)={op_0016}
.nodeset v(xfe.xbias.agd)={op_0017}
.nodeset v(xfe.xbias.agt)={op_0018}
.nodeset v(xfe.xbias.ald)={op_0019}
.nodeset v(xfe.xbias.alt)={op_0020}
.nodeset v(xfe.xbias.avg)={op_0021}
.nodeset v(xfe.xbias.avgc)={op_0022}
.nodeset v(xfe.xbias.cdiode)={op_0023}
.nodeset v(xfe.xbias.ctail)={op_0024}
.nodeset v(xfe.xbias.dega1)={op_0025}
.nodeset v(xfe.xbias.dega2)={op_0026}
.nodeset v(xfe.xbias.degb1)={op_0027}
.nodeset v(xfe.xbias.degb2)={op_0028}
.nodeset v(xfe.xbias.fboost)={op_0029}
.nodeset v(xfe.xbias.fdiode)={op_0030}
.nodeset v(xfe.xbias.fgs)={op_0031}
.nodeset v(xfe.xbias.fls)={op_0032}
.nodeset v(xfe.xbias.ftail)={op_0033}
.nodeset v(xfe.xbias.gdiode)={op_0034}
.nodeset v(xfe.xbias.gsrc)={op_0035}
.nodeset v(xfe.xbias.gtail)={op_0036}
.nodeset v(xfe.xbias.ldiode)={op_0037}
.nodeset v(xfe.xbias.lsrc)={op_0038}
.nodeset v(xfe.xbias.ltail)={op_0039}
.nodeset v(xfe.xbias.midb)={op_0040}
.nodeset v(xfe.xbias.ncore)={op_0041}
.nodeset v(xfe.xbias.pcore)={op_0042}
.nodeset v(xfe.xbias.prg)={op_0043}
.nodeset v(xfe.xbias.prl)={op_0044}
.nodeset v(xfe.xbias.r1)={op_0045}
.nodeset v(xfe.xbias.r2)={op_0046}
.nodeset v(xfe.xbias.r3)={op_0047}
.nodeset v(xfe.xbias.r4)={op_0048}
.nodeset v(xfe.xbias.r5)={op_0049}
.nodeset v(xfe.xbias.r6)={op_0050}
.nodeset v(xfe.xbias.r7)={op_0051}
.nodeset v(xfe.xbias.rtop)={op_0052}
.nodeset v(xfe.xbias.srcaa)={op_0053}
.nodeset v(xfe.xbias.srcax)={op_0054}
.nodeset v(xfe.xbias.srcbb)={op_0055}
.nodeset v(xfe.xbias.srcbx)={op_0056}
.nodeset v(xfe.xbias.stacka)={op_0057}
.nodeset v(xfe.xbias.stackb)={op_0058}
.nodeset v(xfe.xbias.stackbc)={op_0059}
.nodeset v(xfe.xbias.start)={op_0060}
.nodeset v(xfe.xbias.sumin)={op_0061}
.nodeset v(xfe.xbias.trickle)={op_0062}
.nodeset v(xfe.xbias.up1)={op_0063}
.nodeset v(xfe.xbias.up2)={op_0064}
.nodeset v(xfe.xbias.vbpc)={op_0065}
.nodeset v(xfe.xbias.vgcopy)={op_0066}
.nodeset v(xfe.xctrl.q0)={op_0067}
.nodeset v(xfe.xctrl.q1)={op_0068}
.nodeset v(xfe.xctrl.xen1.net2)={op_0069}
.nodeset v(xfe.xctrl.xen1.net3)={op_0070}
.nodeset v(xfe.xctrl.xen1_b.net1)={op_0071}
.nodeset v(xfe.xctrl.xen2.net1)={op_0072}
.nodeset v(xfe.xctrl.xen3.net2)={op_0073}
.nodeset v(xfe.xctrl.xen3.net4)={op_0074}
.nodeset v(xfe.xctrl.xen3_b.net1)={op_0075}
.nodeset v(xfe.xctrl.xq0.clkneg)={op_0076}
.nodeset v(xfe.xctrl.xq0.clkpos)={op_0077}
.nodeset v(xfe.xctrl.xq0.db)={op_0078}
.nodeset v(xfe.xctrl.xq0.net1)={op_0079}
.nodeset v(xfe.xctrl.xq0.net10)={op_0080}
.nodeset v(xfe.xctrl.xq0.net11)={op_0081}
.nodeset v(xfe.xctrl.xq0.net12)={op_0082}
.nodeset v(xfe.xctrl.xq0.net2)={op_0083}
.nodeset v(xfe.xctrl.xq0.net3)={op_0084}
.nodeset v(xfe.xctrl.xq0.net4)={op_0085}
.nodeset v(xfe.xctrl.xq0.net5)={op_0086}
.nodeset v(xfe.xctrl.xq0.net6)={op_0087}
.nodeset v(xfe.xctrl.xq0.net7)={op_0088}
.nodeset v(xfe.xctrl.xq0.net8)={op_0089}
.nodeset v(xfe.xctrl.xq0.net9)={op_0090}
.nodeset v(xfe.xctrl.xq1.clkneg)={op_0091}
.nodeset v(xfe.xctrl.xq1.clkpos)={op_0092}
.nodeset v(xfe.xctrl.xq1.db)={op_0093}
.nodeset v(xfe.xctrl.xq1.net1)={op_0094}
.nodeset v(xfe.xctrl.xq1.net10)={op_0095}
.nodeset v(xfe.xctrl.xq1.net11)={op_0096}
.nodeset v(xfe.xctrl.xq1.net12)={op_0097}
.nodeset v(xfe.xctrl.xq1.net2)={op_0098}
.nodeset v(xfe.xctrl.xq1.net3)={op_0099}
.nodeset v(xfe.xctrl.xq1.net4)={op_0100}
.nodeset v(xfe.xctrl.xq1.net5)={op_0101}
.nodeset v(xfe.xctrl.xq1.net6)={op_0102}
.nodeset v(xfe.xctrl.xq1.net7)={op_0103}
.nodeset v(xfe.xctrl.xq1.net8)={op_0104}
.nodeset v(xfe.xctrl.xq1.net9)={op_0105}
.nodeset v(xfe.xctrl.xsettle.net1)={op_0106}
.nodeset v(xfe.xctrl.xsettle.net2)={op_0107}
.nodeset v(xfe.xctrl.xsettle_b.b)={op_0108}
.nodeset v(xfe.xctrl.xsettle_b.net1)={op_0109}
.nodeset v(xfe.xlna.cmo)={op_0110}
.nodeset v(xfe.xlna.gate_n)={op_0111}
.nodeset v(xfe.xlna.gate_p)={op_0112}
.nodeset v(xfe.xlna.s1n)={op_0113}
.nodeset v(xfe.xlna.s1p)={op_0114}
.nodeset v(xfe.xlna.tail_ctl)={op_0115}
.nodeset v(xfe.xlna.xcm1.dsen)={op_0116}
.nodeset v(xfe.xlna.xcm1.rda1)={op_0117}
.nodeset v(xfe.xlna.xcm1.rda10)={op_0118}
.nodeset v(xfe.xlna.xcm1.rda11)={op_0119}
.nodeset v(xfe.xlna.xcm1.rda2)={op_0120}
.nodeset v(xfe.xlna.xcm1.rda3)={op_0121}
.nodeset v(xfe.xlna.xcm1.rda4)={op_0122}
.nodeset v(xfe.xlna.xcm1.rda5)={op_0123}
.nodeset v(xfe.xlna.xcm1.rda6)={op_0124}
.nodeset v(xfe.xlna.xcm1.rda7)={op_0125}
.nodeset v(xfe.xlna.xcm1.rda8)={op_0126}
.nodeset v(xfe.xlna.xcm1.rda9)={op_0127}
.nodeset v(xfe.xlna.xcm1.rdb1)={op_0128}
.nodeset v(xfe.xlna.xcm1.rdb10)={op_0129}
.nodeset v(xfe.xlna.xcm1.rdb11)={op_0130}
.nodeset v(xfe.xlna.xcm1.rdb2)={op_0131}
.nodeset v(xfe.xlna.xcm1.rdb3)={op_0132}
.nodeset v(xfe.xlna.xcm1.rdb4)={op_0133}
.nodeset v(xfe.xlna.xcm1.rdb5)={op_0134}
.nodeset v(xfe.xlna.xcm1.rdb6)={op_0135}
.nodeset v(xfe.xlna.xcm1.rdb7)={op_0136}
.nodeset v(xfe.xlna.xcm1.rdb8)={op_0137}
.nodeset v(xfe.xlna.xcm1.rdb9)={op_0138}
.nodeset v(xfe.xlna.xcm1.sa1)={op_0139}
.nodeset v(xfe.xlna.xcm1.sa2)={op_0140}
.nodeset v(xfe.xlna.xcm1.sb1)={op_0141}
.nodeset v(xfe.xlna.xcm1.sb2)={op_0142}
.nodeset v(xfe.xlna.xcm1.ta1)={op_0143}
.nodeset v(xfe.xlna.xcm1.ta2)={op_0144}
.nodeset v(xfe.xlna.xcm1.tb1)={op_0145}
.nodeset v(xfe.xlna.xcm1.tb2)={op_0146}
.nodeset v(xfe.xlna.xcmfb.sense)={op_0147}
.nodeset v(xfe.xlna.xcmfb.ta)={op_0148}
.nodeset v(xfe.xlna.xcmfb.tb)={op_0149}
.nodeset v(xfe.xlna.xnet.xrn_gate_a)={op_0150}
.nodeset v(xfe.xlna.xnet.xrn_gate_b)={op_0151}
.nodeset v(xfe.xlna.xnet.xrn_gate_mid)={op_0152}
.nodeset v(xfe.xlna.xnet.xrn_inner_a)={op_0153}
.nodeset v(xfe.xlna.xnet.xrn_inner_b)={op_0154}
.nodeset v(xfe.xlna.xnet.xrn_mid)={op_0155}
.nodeset v(xfe.xlna.xnet.xrp_gate_a)={op_0156}
.nodeset v(xfe.xlna.xnet.xrp_gate_b)={op_0157}
.nodeset v(xfe.xlna.xnet.xrp_gate_mid)={op_0158}
.nodeset v(xfe.xlna.xnet.xrp_inner_a)={op_0159}
.nodeset v(xfe.xlna.xnet.xrp_inner_b)={op_0160}
.nodeset v(xfe.xlna.xnet.xrp_mid)={op_0161}
.nodeset v(xfe.xlna.xota.alarm)={op_0162}
.nodeset v(xfe.xlna.xota.ns)={op_0163}
.nodeset v(xfe.xlna.xota.ps)={op_0164}
.nodeset v(xfe.xlna.xota.rescue)={op_0165}
.nodeset v(xfe.xlna.xota.t2)={op_0166}
.nodeset v(xfe.xlna.xota.zn)={op_0167}
.nodeset v(xfe.xlna.xota.zp)={op_0168}
.nodeset v(xfe.xlna.xservo.follow)={op_0169}
.nodeset v(xfe.xlna.xservo.hold)={op_0170}
.nodeset v(xfe.xlna.xservo.lift)={op_0171}
.nodeset v(xfe.xlna.xservo.rest)={op_0172}
.nodeset v(xfe.xlna.xservo.rr1)={op_0173}
.nodeset v(xfe.xlna.xservo.rr2)={op_0174}
.nodeset v(xfe.xlna.xservo.rr3)={op_0175}
.nodeset v(xfe.xlna.xservo.rr4)={op_0176}
.nodeset v(xfe.xlna.xservo.rr5)={op_0177}
.nodeset v(xfe.xlna.xservo.rs1)={op_0178}
.nodeset v(xfe.xlna.xservo.rs2)={op_0179}
.nodeset v(xfe.xlna.xservo.rs3)={op_0180}
.nodeset v(xfe.xlna.xservo.rs4)={op_0181}
.nodeset v(xfe.xlna.xservo.rs5)={op_0182}
.nodeset v(xfe.xlna.xservo.sense_load)={op_0183}
.nodeset v(xfe.xlna.xservo.shift)={op_0184}
.nodeset v(xfe.xlna.xservo.sink_gate)={op_0185}
.nodeset v(xfe.xlna.xservo.source_gate)={op_0186}
.nodeset v(xfe.xlna.xservo.tail)={op_0187}
.nodeset v(xfe.xlna.xservo.tail_r)={op_0188}
.nodeset v(xfe.xlna.xservo.tail_s)={op_0189}
.nodeset v(xfe.xpga.cmc)={op_0190}
.nodeset v(xfe.xpga.sum_n)={op_0191}
.nodeset v(xfe.xpga.sum_p)={op_0192}
.nodeset v(xfe.xpga.xcmfb.ref)={op_0193}
.nodeset v(xfe.xpga.xcmfb.sense)={op_0194}
.nodeset v(xfe.xpga.xcmfb.tail1)={op_0195}
.nodeset v(xfe.xpga.xcmfb.tail2)={op_0196}
.nodeset v(xfe.xpga.xnet.p1n)={op_0197}
.nodeset v(xfe.xpga.xnet.p1p)={op_0198}
.nodeset v(xfe.xpga.xnet.p2an)={op_0199}
.nodeset v(xfe.xpga.xnet.p2ap)={op_0200}
.nodeset v(xfe.xpga.xnet.p2bn)={op_0201}
.nodeset v(xfe.xpga.xnet.p2bp)={op_0202}
.nodeset v(xfe.xpga.xnet.p3an)={op_0203}
.nodeset v(xfe.xpga.xnet.p3ap)={op_0204}
.nodeset v(xfe.xpga.xnet.p3bn)={op_0205}
.nodeset v(xfe.xpga.xnet.p3bp)={op_0206}
.nodeset v(xfe.xpga.xnet.p3cn)={op_0207}
.nodeset v(xfe.xpga.xnet.p3cp)={op_0208}
.nodeset v(xfe.xpga.xnet.p3dn)={op_0209}
.nodeset v(xfe.xpga.xnet.p3dp)={op_0210}
.nodeset v(xfe.xpga.xnet.xrfn.gate_a)={op_0211}
.nodeset v(xfe.xpga.xnet.xrfn.gate_b)={op_0212}
.nodeset v(xfe.xpga.xnet.xrfn.gate_mid)={op_0213}
.nodeset v(xfe.xpga.xnet.xrfn.inner_a)={op_0214}
.nodeset v(xfe.xpga.xnet.xrfn.inner_b)={op_0215}
.nodeset v(xfe.xpga.xnet.xrfn.mid)={op_0216}
.nodeset v(xfe.xpga.xnet.xrfp.gate_a)={op_0217}
.nodeset v(xfe.xpga.xnet.xrfp.gate_b)={op_0218}
.nodeset v(xfe.xpga.xnet.xrfp.gate_mid)={op_0219}
.nodeset v(xfe.xpga.xnet.xrfp.inner_a)={op_0220}
.nodeset v(xfe.xpga.xnet.xrfp.inner_b)={op_0221}
.nodeset v(xfe.xpga.xnet.xrfp.mid)={op_0222}
.nodeset v(xfe.xpga.xota.d1n)={op_0223}
.nodeset v(xfe.xpga.xota.d1p)={op_0224}
.nodeset v(xfe.xpga.xota.tail)={op_0225}
.nodeset v(xfe.xpga.xota.tailc)={op_0226}
.nodeset v(xfe.xpor.det)={op_0227}
.nodeset v(xfe.xpor.mid)={op_0228}
.nodeset v(xfe.xpor.rst_b)={op_0229}
.nodeset v(xfe.xpor.timer)={op_0230}
