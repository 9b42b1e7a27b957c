* ==============================================================================
* guess_recovery.inc  -  operating-point start, slow_cold : tt : fast_hot by vdd
* ==============================================================================
* Written by scripts/op_guess.py; edit that script, not this file.
.param op_0000={vdd < 1.14 ? 0.0000 : vdd < 1.26 ? 0.0000 : 0.0000}
.param op_0001={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0002={vdd < 1.14 ? 0.0000 : vdd < 1.26 ? 0.0000 : 0.0000}
.param op_0003={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0004={vdd < 1.14 ? 0.0000 : vdd < 1.26 ? 0.0000 : 0.0000}
.param op_0005={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0006={vdd < 1.14 ? 0.3956 : vdd < 1.26 ? 0.4457 : 0.4994}
.param op_0007={vdd < 1.14 ? 0.3956 : vdd < 1.26 ? 0.4457 : 0.4994}
.param op_0008={vdd < 1.14 ? 0.0000 : vdd < 1.26 ? 0.0000 : 0.0000}
.param op_0009={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3199}
.param op_0010={vdd < 1.14 ? 0.0000 : vdd < 1.26 ? 0.0000 : 0.0000}
.param op_0011={vdd < 1.14 ? 0.3023 : vdd < 1.26 ? 0.1946 : 0.0604}
.param op_0012={vdd < 1.14 ? 0.2898 : vdd < 1.26 ? 0.1788 : 0.0447}
.param op_0013={vdd < 1.14 ? 0.2720 : vdd < 1.26 ? 0.2149 : 0.1506}
.param op_0014={vdd < 1.14 ? 0.6513 : vdd < 1.26 ? 0.8230 : 1.0051}
.param op_0015={vdd < 1.14 ? 0.5400 : vdd < 1.26 ? 0.6000 : 0.6601}
.param op_0016={vdd < 1.14 ? 0.3970 : vdd < 1.26 ? 0.4486 : 0.5036}
.param op_0017={vdd < 1.14 ? 0.2506 : vdd < 1.26 ? 0.1920 : 0.1280}
.param op_0018={vdd < 1.14 ? 0.5802 : vdd < 1.26 ? 0.6676 : 0.7656}
.param op_0019={vdd < 1.14 ? 0.2510 : vdd < 1.26 ? 0.1925 : 0.1307}
.param op_0020={vdd < 1.14 ? 0.4655 : vdd < 1.26 ? 0.5468 : 0.6407}
.param op_0021={vdd < 1.14 ? 0.3976 : vdd < 1.26 ? 0.4518 : 0.5095}
.param op_0022={vdd < 1.14 ? 0.2892 : vdd < 1.26 ? 0.2438 : 0.1935}
.param op_0023={vdd < 1.14 ? 0.2763 : vdd < 1.26 ? 0.2115 : 0.1388}
.param op_0024={vdd < 1.14 ? 0.7587 : vdd < 1.26 ? 0.7516 : 0.7322}
.param op_0025={vdd < 1.14 ? 0.8522 : vdd < 1.26 ? 0.7402 : 0.5945}
.param op_0026={vdd < 1.14 ? 0.8114 : vdd < 1.26 ? 0.7447 : 0.6452}
.param op_0027={vdd < 1.14 ? 0.6660 : vdd < 1.26 ? 0.7691 : 0.8594}
.param op_0028={vdd < 1.14 ? 0.7041 : vdd < 1.26 ? 0.7615 : 0.8057}
.param op_0029={vdd < 1.14 ? 0.8546 : vdd < 1.26 ? 0.8628 : 0.8677}
.param op_0030={vdd < 1.14 ? 0.3750 : vdd < 1.26 ? 0.3342 : 0.2972}
.param op_0031={vdd < 1.14 ? 0.2179 : vdd < 1.26 ? 0.3648 : 0.5345}
.param op_0032={vdd < 1.14 ? 0.1026 : vdd < 1.26 ? 0.2433 : 0.4066}
.param op_0033={vdd < 1.14 ? 0.8494 : vdd < 1.26 ? 0.8560 : 0.8583}
.param op_0034={vdd < 1.14 ? 0.1759 : vdd < 1.26 ? 0.1305 : 0.0790}
.param op_0035={vdd < 1.14 ? 0.5396 : vdd < 1.26 ? 0.5979 : 0.6532}
.param op_0036={vdd < 1.14 ? 0.7895 : vdd < 1.26 ? 0.7889 : 0.7671}
.param op_0037={vdd < 1.14 ? 0.1765 : vdd < 1.26 ? 0.1310 : 0.0795}
.param op_0038={vdd < 1.14 ? 0.3956 : vdd < 1.26 ? 0.4448 : 0.4936}
.param op_0039={vdd < 1.14 ? 0.6449 : vdd < 1.26 ? 0.6354 : 0.6073}
.param op_0040={vdd < 1.14 ? 0.6537 : vdd < 1.26 ? 0.8237 : 1.0055}
.param op_0041={vdd < 1.14 ? 0.2724 : vdd < 1.26 ? 0.2152 : 0.1507}
.param op_0042={vdd < 1.14 ? 0.6530 : vdd < 1.26 ? 0.8258 : 1.0095}
.param op_0043={vdd < 1.14 ? 0.2163 : vdd < 1.26 ? 0.3647 : 0.5425}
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
.param op_0080={vdd < 1.14 ? 0.0401 : vdd < 1.26 ? 0.0463 : 0.0526}
.param op_0081={vdd < 1.14 ? 0.0401 : vdd < 1.26 ? 0.0463 : 0.0526}
.param op_0082={vdd < 1.14 ? 0.0000 : vdd < 1.26 ? 0.0000 : 0.0000}
.param op_0083={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0084={vdd < 1.14 ? 0.1757 : vdd < 1.26 ? 0.1903 : 0.2100}
.param op_0085={vdd < 1.14 ? 0.0000 : vdd < 1.26 ? 0.0000 : 0.0000}
.param op_0086={vdd < 1.14 ? 0.0000 : vdd < 1.26 ? 0.0000 : 0.0000}
.param op_0087={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0088={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0089={vdd < 1.14 ? 0.0154 : vdd < 1.26 ? 0.0180 : 0.0206}
.param op_0090={vdd < 1.14 ? 0.0565 : vdd < 1.26 ? 0.0641 : 0.0729}
.param op_0091={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0092={vdd < 1.14 ? 0.0000 : vdd < 1.26 ? 0.0000 : 0.0000}
.param op_0093={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0094={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0095={vdd < 1.14 ? 0.0401 : vdd < 1.26 ? 0.0463 : 0.0526}
.param op_0096={vdd < 1.14 ? 0.0401 : vdd < 1.26 ? 0.0463 : 0.0526}
.param op_0097={vdd < 1.14 ? 0.0000 : vdd < 1.26 ? 0.0000 : 0.0000}
.param op_0098={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0099={vdd < 1.14 ? 0.1757 : vdd < 1.26 ? 0.1903 : 0.2100}
.param op_0100={vdd < 1.14 ? 0.0000 : vdd < 1.26 ? 0.0000 : 0.0000}
.param op_0101={vdd < 1.14 ? 0.0000 : vdd < 1.26 ? 0.0000 : 0.0000}
.param op_0102={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0103={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0104={vdd < 1.14 ? 0.0154 : vdd < 1.26 ? 0.0180 : 0.0206}
.param op_0105={vdd < 1.14 ? 0.0565 : vdd < 1.26 ? 0.0641 : 0.0729}
.param op_0106={vdd < 1.14 ? 0.9218 : vdd < 1.26 ? 1.0309 : 1.1352}
.param op_0107={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0108={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0109={vdd < 1.14 ? 0.1756 : vdd < 1.26 ? 0.1892 : 0.2080}
.param op_0110={vdd < 1.14 ? 0.3049 : vdd < 1.26 ? 0.2721 : 0.2397}
.param op_0111={vdd < 1.14 ? 0.3970 : vdd < 1.26 ? 0.4486 : 0.5036}
.param op_0112={vdd < 1.14 ? 0.3970 : vdd < 1.26 ? 0.4486 : 0.5036}
.param op_0113={vdd < 1.14 ? 0.3911 : vdd < 1.26 ? 0.4603 : 0.5271}
.param op_0114={vdd < 1.14 ? 0.3911 : vdd < 1.26 ? 0.4603 : 0.5271}
.param op_0115={vdd < 1.14 ? 0.6387 : vdd < 1.26 ? 0.8082 : 0.9867}
.param op_0116={vdd < 1.14 ? 0.2739 : vdd < 1.26 ? 0.2133 : 0.1461}
.param op_0117={vdd < 1.14 ? 0.7353 : vdd < 1.26 ? 0.7382 : 0.7233}
.param op_0118={vdd < 1.14 ? 0.7379 : vdd < 1.26 ? 0.7331 : 0.7140}
.param op_0119={vdd < 1.14 ? 0.7382 : vdd < 1.26 ? 0.7325 : 0.7130}
.param op_0120={vdd < 1.14 ? 0.7356 : vdd < 1.26 ? 0.7376 : 0.7222}
.param op_0121={vdd < 1.14 ? 0.7359 : vdd < 1.26 ? 0.7370 : 0.7212}
.param op_0122={vdd < 1.14 ? 0.7361 : vdd < 1.26 ? 0.7365 : 0.7202}
.param op_0123={vdd < 1.14 ? 0.7364 : vdd < 1.26 ? 0.7359 : 0.7192}
.param op_0124={vdd < 1.14 ? 0.7367 : vdd < 1.26 ? 0.7353 : 0.7181}
.param op_0125={vdd < 1.14 ? 0.7370 : vdd < 1.26 ? 0.7348 : 0.7171}
.param op_0126={vdd < 1.14 ? 0.7373 : vdd < 1.26 ? 0.7342 : 0.7161}
.param op_0127={vdd < 1.14 ? 0.7376 : vdd < 1.26 ? 0.7336 : 0.7150}
.param op_0128={vdd < 1.14 ? 0.7353 : vdd < 1.26 ? 0.7382 : 0.7233}
.param op_0129={vdd < 1.14 ? 0.7379 : vdd < 1.26 ? 0.7331 : 0.7140}
.param op_0130={vdd < 1.14 ? 0.7382 : vdd < 1.26 ? 0.7325 : 0.7130}
.param op_0131={vdd < 1.14 ? 0.7356 : vdd < 1.26 ? 0.7376 : 0.7222}
.param op_0132={vdd < 1.14 ? 0.7359 : vdd < 1.26 ? 0.7370 : 0.7212}
.param op_0133={vdd < 1.14 ? 0.7361 : vdd < 1.26 ? 0.7365 : 0.7202}
.param op_0134={vdd < 1.14 ? 0.7364 : vdd < 1.26 ? 0.7359 : 0.7192}
.param op_0135={vdd < 1.14 ? 0.7367 : vdd < 1.26 ? 0.7353 : 0.7181}
.param op_0136={vdd < 1.14 ? 0.7370 : vdd < 1.26 ? 0.7348 : 0.7171}
.param op_0137={vdd < 1.14 ? 0.7373 : vdd < 1.26 ? 0.7342 : 0.7161}
.param op_0138={vdd < 1.14 ? 0.7376 : vdd < 1.26 ? 0.7336 : 0.7150}
.param op_0139={vdd < 1.14 ? 1.0566 : vdd < 1.26 ? 1.1733 : 1.2884}
.param op_0140={vdd < 1.14 ? 1.0566 : vdd < 1.26 ? 1.1733 : 1.2884}
.param op_0141={vdd < 1.14 ? 1.0566 : vdd < 1.26 ? 1.1733 : 1.2884}
.param op_0142={vdd < 1.14 ? 1.0566 : vdd < 1.26 ? 1.1733 : 1.2884}
.param op_0143={vdd < 1.14 ? 0.7350 : vdd < 1.26 ? 0.7387 : 0.7243}
.param op_0144={vdd < 1.14 ? 0.7384 : vdd < 1.26 ? 0.7319 : 0.7120}
.param op_0145={vdd < 1.14 ? 0.7350 : vdd < 1.26 ? 0.7387 : 0.7243}
.param op_0146={vdd < 1.14 ? 0.7384 : vdd < 1.26 ? 0.7319 : 0.7120}
.param op_0147={vdd < 1.14 ? 0.3074 : vdd < 1.26 ? 0.2775 : 0.2480}
.param op_0148={vdd < 1.14 ? 0.8058 : vdd < 1.26 ? 0.8156 : 0.8167}
.param op_0149={vdd < 1.14 ? 0.8058 : vdd < 1.26 ? 0.8156 : 0.8167}
.param op_0150={vdd < 1.14 ? 0.1045 : vdd < 1.26 ? 0.2457 : 0.4099}
.param op_0151={vdd < 1.14 ? 0.1033 : vdd < 1.26 ? 0.2432 : 0.4063}
.param op_0152={vdd < 1.14 ? 0.1034 : vdd < 1.26 ? 0.2440 : 0.4084}
.param op_0153={vdd < 1.14 ? 0.3964 : vdd < 1.26 ? 0.4476 : 0.5026}
.param op_0154={vdd < 1.14 ? 0.3956 : vdd < 1.26 ? 0.4462 : 0.5005}
.param op_0155={vdd < 1.14 ? 0.3957 : vdd < 1.26 ? 0.4467 : 0.5018}
.param op_0156={vdd < 1.14 ? 0.1045 : vdd < 1.26 ? 0.2457 : 0.4099}
.param op_0157={vdd < 1.14 ? 0.1033 : vdd < 1.26 ? 0.2432 : 0.4063}
.param op_0158={vdd < 1.14 ? 0.1034 : vdd < 1.26 ? 0.2440 : 0.4084}
.param op_0159={vdd < 1.14 ? 0.3964 : vdd < 1.26 ? 0.4476 : 0.5026}
.param op_0160={vdd < 1.14 ? 0.3956 : vdd < 1.26 ? 0.4462 : 0.5005}
.param op_0161={vdd < 1.14 ? 0.3957 : vdd < 1.26 ? 0.4467 : 0.5018}
.param op_0162={vdd < 1.14 ? 0.8056 : vdd < 1.26 ? 0.8050 : 0.7975}
.param op_0163={vdd < 1.14 ? 0.1594 : vdd < 1.26 ? 0.2524 : 0.3553}
.param op_0164={vdd < 1.14 ? 0.8063 : vdd < 1.26 ? 0.8061 : 0.7990}
.param op_0165={vdd < 1.14 ? 0.0000 : vdd < 1.26 ? 0.0000 : 0.0000}
.param op_0166={vdd < 1.14 ? 0.7731 : vdd < 1.26 ? 0.7865 : 0.7850}
.param op_0167={vdd < 1.14 ? 0.3911 : vdd < 1.26 ? 0.4603 : 0.5271}
.param op_0168={vdd < 1.14 ? 0.3911 : vdd < 1.26 ? 0.4603 : 0.5271}
.param op_0169={vdd < 1.14 ? 0.2644 : vdd < 1.26 ? 0.2165 : 0.1396}
.param op_0170={vdd < 1.14 ? 0.3834 : vdd < 1.26 ? 0.2744 : 0.2018}
.param op_0171={vdd < 1.14 ? 0.2543 : vdd < 1.26 ? 0.2125 : 0.1747}
.param op_0172={vdd < 1.14 ? 0.3833 : vdd < 1.26 ? 0.2734 : 0.1886}
.param op_0173={vdd < 1.14 ? 0.8395 : vdd < 1.26 ? 0.8477 : 0.8444}
.param op_0174={vdd < 1.14 ? 0.8319 : vdd < 1.26 ? 0.8404 : 0.8378}
.param op_0175={vdd < 1.14 ? 0.8244 : vdd < 1.26 ? 0.8331 : 0.8312}
.param op_0176={vdd < 1.14 ? 0.8169 : vdd < 1.26 ? 0.8258 : 0.8246}
.param op_0177={vdd < 1.14 ? 0.8094 : vdd < 1.26 ? 0.8186 : 0.8180}
.param op_0178={vdd < 1.14 ? 0.8394 : vdd < 1.26 ? 0.8477 : 0.8444}
.param op_0179={vdd < 1.14 ? 0.8319 : vdd < 1.26 ? 0.8404 : 0.8378}
.param op_0180={vdd < 1.14 ? 0.8244 : vdd < 1.26 ? 0.8331 : 0.8312}
.param op_0181={vdd < 1.14 ? 0.8169 : vdd < 1.26 ? 0.8258 : 0.8246}
.param op_0182={vdd < 1.14 ? 0.8093 : vdd < 1.26 ? 0.8185 : 0.8180}
.param op_0183={vdd < 1.14 ? 0.2234 : vdd < 1.26 ? 0.1644 : 0.0957}
.param op_0184={vdd < 1.14 ? 0.1672 : vdd < 1.26 ? 0.1229 : 0.1001}
.param op_0185={vdd < 1.14 ? 0.3810 : vdd < 1.26 ? 0.2727 : 0.1787}
.param op_0186={vdd < 1.14 ? 0.8981 : vdd < 1.26 ? 1.0779 : 1.2768}
.param op_0187={vdd < 1.14 ? 0.8470 : vdd < 1.26 ? 0.8549 : 0.8510}
.param op_0188={vdd < 1.14 ? 0.8019 : vdd < 1.26 ? 0.8113 : 0.8114}
.param op_0189={vdd < 1.14 ? 0.8018 : vdd < 1.26 ? 0.8112 : 0.8113}
.param op_0190={vdd < 1.14 ? 0.2708 : vdd < 1.26 ? 0.2147 : 0.1523}
.param op_0191={vdd < 1.14 ? 0.5400 : vdd < 1.26 ? 0.6000 : 0.6601}
.param op_0192={vdd < 1.14 ? 0.5400 : vdd < 1.26 ? 0.6000 : 0.6601}
.param op_0193={vdd < 1.14 ? 0.6543 : vdd < 1.26 ? 0.8159 : 0.9879}
.param op_0194={vdd < 1.14 ? 0.6551 : vdd < 1.26 ? 0.8265 : 1.0074}
.param op_0195={vdd < 1.14 ? 0.2235 : vdd < 1.26 ? 0.3125 : 0.4041}
.param op_0196={vdd < 1.14 ? 0.2235 : vdd < 1.26 ? 0.3125 : 0.4041}
.param op_0197={vdd < 1.14 ? 0.3970 : vdd < 1.26 ? 0.4486 : 0.5036}
.param op_0198={vdd < 1.14 ? 0.3970 : vdd < 1.26 ? 0.4486 : 0.5036}
.param op_0199={vdd < 1.14 ? 0.3970 : vdd < 1.26 ? 0.4486 : 0.5036}
.param op_0200={vdd < 1.14 ? 0.3970 : vdd < 1.26 ? 0.4486 : 0.5036}
.param op_0201={vdd < 1.14 ? 0.3970 : vdd < 1.26 ? 0.4486 : 0.5036}
.param op_0202={vdd < 1.14 ? 0.3970 : vdd < 1.26 ? 0.4486 : 0.5036}
.param op_0203={vdd < 1.14 ? 0.3970 : vdd < 1.26 ? 0.4486 : 0.5036}
.param op_0204={vdd < 1.14 ? 0.3970 : vdd < 1.26 ? 0.4486 : 0.5036}
.param op_0205={vdd < 1.14 ? 0.3970 : vdd < 1.26 ? 0.4486 : 0.5036}
.param op_0206={vdd < 1.14 ? 0.3970 : vdd < 1.26 ? 0.4486 : 0.5036}
.param op_0207={vdd < 1.14 ? 0.3970 : vdd < 1.26 ? 0.4486 : 0.5036}
.param op_0208={vdd < 1.14 ? 0.3970 : vdd < 1.26 ? 0.4486 : 0.5036}
.param op_0209={vdd < 1.14 ? 0.3970 : vdd < 1.26 ? 0.4486 : 0.5036}
.param op_0210={vdd < 1.14 ? 0.3970 : vdd < 1.26 ? 0.4486 : 0.5036}
.param op_0211={vdd < 1.14 ? 0.2179 : vdd < 1.26 ? 0.3648 : 0.5345}
.param op_0212={vdd < 1.14 ? 0.2172 : vdd < 1.26 ? 0.3549 : 0.5156}
.param op_0213={vdd < 1.14 ? 0.2173 : vdd < 1.26 ? 0.3596 : 0.5251}
.param op_0214={vdd < 1.14 ? 0.5396 : vdd < 1.26 ? 0.5969 : 0.6544}
.param op_0215={vdd < 1.14 ? 0.5392 : vdd < 1.26 ? 0.5913 : 0.6437}
.param op_0216={vdd < 1.14 ? 0.5393 : vdd < 1.26 ? 0.5941 : 0.6495}
.param op_0217={vdd < 1.14 ? 0.2179 : vdd < 1.26 ? 0.3648 : 0.5345}
.param op_0218={vdd < 1.14 ? 0.2172 : vdd < 1.26 ? 0.3549 : 0.5156}
.param op_0219={vdd < 1.14 ? 0.2173 : vdd < 1.26 ? 0.3596 : 0.5251}
.param op_0220={vdd < 1.14 ? 0.5396 : vdd < 1.26 ? 0.5969 : 0.6544}
.param op_0221={vdd < 1.14 ? 0.5392 : vdd < 1.26 ? 0.5913 : 0.6437}
.param op_0222={vdd < 1.14 ? 0.5393 : vdd < 1.26 ? 0.5941 : 0.6495}
.param op_0223={vdd < 1.14 ? 0.7147 : vdd < 1.26 ? 0.8900 : 1.0782}
.param op_0224={vdd < 1.14 ? 0.7147 : vdd < 1.26 ? 0.8900 : 1.0782}
.param op_0225={vdd < 1.14 ? 0.3756 : vdd < 1.26 ? 0.4934 : 0.6240}
.param op_0226={vdd < 1.14 ? 0.0452 : vdd < 1.26 ? 0.0521 : 0.0621}
.param op_0227={vdd < 1.14 ? 0.0000 : vdd < 1.26 ? 0.0000 : 0.0000}
.param op_0228={vdd < 1.14 ? 0.1756 : vdd < 1.26 ? 0.1892 : 0.2080}
.param op_0229={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0230={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.nodeset v(xfe_a.en1)={op_0000}
.nodeset v(xfe_b.en1)={op_0000}
.nodeset v(xfe_c.en1)={op_0000}
.nodeset v(xfe_c.spare1)={op_0000}
.nodeset v(xfe_a.en1_b)={op_0001}
.nodeset v(xfe_b.en1_b)={op_0001}
.nodeset v(xfe_c.en1_b)={op_0001}
.nodeset v(xfe_c.spare1_b)={op_0001}
.nodeset v(xfe_a.en2)={op_0002}
.nodeset v(xfe_b.en2)={op_0002}
.nodeset v(xfe_c.en2)={op_0002}
.nodeset v(xfe_c.spare2)={op_0002}
.nodeset v(xfe_a.en2_b)={op_0003}
.nodeset v(xfe_b.en2_b)={op_0003}
.nodeset v(xfe_c.en2_b)={op_0003}
.nodeset v(xfe_c.spare2_b)={op_0003}
.nodeset v(xfe_a.en3)={op_0004}
.nodeset v(xfe_b.en3)={op_0004}
.nodeset v(xfe_c.en3)={op_0004}
.nodeset v(xfe_c.spare3)={op_0004}
.nodeset v(xfe_a.en3_b)={op_0005}
.nodeset v(xfe_b.en3_b)={op_0005}
.nodeset v(xfe_c.en3_b)={op_0005}
.nodeset v(xfe_c.spare3_b)={op_0005}
.nodeset v(xfe_a.lna_n)={op_0006}
.nodeset v(xfe_b.lna_n)={op_0006}
.nodeset v(xfe_c.lna_n)={op_0006}
.nodeset v(xfe_a.lna_p)={op_0007}
.nodeset v(xfe_b.lna_p)={op_0007}
.nodeset v(xfe_c.lna_p)={op_0007}
.nodeset v(xfe_a.rst_i)={op_0008}
.nodeset v(xfe_b.rst_i)={op_0008}
.nodeset v(xfe_c.rst_i)={op_0008}
.nodeset v(xfe_a.settle_i)={op_0009}
.nodeset v(xfe_b.settle_i)={op_0009}
.nodeset v(xfe_c.settle_i)={op_0009}
.nodeset v(xfe_c.settle_p)={op_0009}
.nodeset v(xfe_a.settle_i_b)={op_0010}
.nodeset v(xfe_b.settle_i_b)={op_0010}
.nodeset v(xfe_c.settle_i_b)={op_0010}
.nodeset v(xfe_c.settle_p_b)={op_0010}
.nodeset v(xfe_a.vb_prg)={op_0011}
.nodeset v(xfe_b.vb_prg)={op_0011}
.nodeset v(xfe_c.vb_prg)={op_0011}
.nodeset v(xfe_a.vb_prl)={op_0012}
.nodeset v(xfe_b.vb_prl)={op_0012}
.nodeset v(xfe_c.vb_prl)={op_0012}
.nodeset v(xfe_a.vbn)={op_0013}
.nodeset v(xfe_b.vbn)={op_0013}
.nodeset v(xfe_c.vbn)={op_0013}
.nodeset v(xfe_a.vbp)={op_0014}
.nodeset v(xfe_b.vbp)={op_0014}
.nodeset v(xfe_c.vbp)={op_0014}
.nodeset v(xfe_a.vcm)={op_0015}
.nodeset v(xfe_b.vcm)={op_0015}
.nodeset v(xfe_c.vcm)={op_0015}
.nodeset v(xfe_a.vg_ref)={op_0016}
.nodeset v(xfe_b.vg_ref)={op_0016}
.nodeset v(xfe_c.vg_ref)={op_0016}
.nodeset v(xfe_a.xbias.agd)={op_0017}
.nodeset v(xfe_b.xbias.agd)={op_0017}
.nodeset v(xfe_c.xbias.agd)={op_0017}
.nodeset v(xfe_a.xbias.agt)={op_0018}
.nodeset v(xfe_b.xbias.agt)={op_0018}
.nodeset v(xfe_c.xbias.agt)={op_0018}
.nodeset v(xfe_a.xbias.ald)={op_0019}
.nodeset v(xfe_b.xbias.ald)={op_0019}
.nodeset v(xfe_c.xbias.ald)={op_0019}
.nodeset v(xfe_a.xbias.alt)={op_0020}
.nodeset v(xfe_b.xbias.alt)={op_0020}
.nodeset v(xfe_c.xbias.alt)={op_0020}
.nodeset v(xfe_a.xbias.avg)={op_0021}
.nodeset v(xfe_b.xbias.avg)={op_0021}
.nodeset v(xfe_c.xbias.avg)={op_0021}
.nodeset v(xfe_a.xbias.avgc)={op_0022}
.nodeset v(xfe_b.xbias.avgc)={op_0022}
.nodeset v(xfe_c.xbias.avgc)={op_0022}
.nodeset v(xfe_a.xbias.cdiode)={op_0023}
.nodeset v(xfe_b.xbias.cdiode)={op_0023}
.nodeset v(xfe_c.xbias.cdiode)={op_0023}
.nodeset v(xfe_a.xbias.ctail)={op_0024}
.nodeset v(xfe_b.xbias.ctail)={op_0024}
.nodeset v(xfe_c.xbias.ctail)={op_0024}
.nodeset v(xfe_a.xbias.dega1)={op_0025}
.nodeset v(xfe_b.xbias.dega1)={op_0025}
.nodeset v(xfe_c.xbias.dega1)={op_0025}
.nodeset v(xfe_a.xbias.dega2)={op_0026}
.nodeset v(xfe_b.xbias.dega2)={op_0026}
.nodeset v(xfe_c.xbias.dega2)={op_0026}
.nodeset v(xfe_a.xbias.degb1)={op_0027}
.nodeset v(xfe_b.xbias.degb1)={op_0027}
.nodeset v(xfe_c.xbias.degb1)={op_0027}
.nodeset v(xfe_a.xbias.degb2)={op_0028}
.nodeset v(xfe_b.xbias.degb2)={op_0028}
.nodeset v(xfe_c.xbias.degb2)={op_0028}
.nodeset v(xfe_a.xbias.fboost)={op_0029}
.nodeset v(xfe_b.xbias.fboost)={op_0029}
.nodeset v(xfe_c.xbias.fboost)={op_0029}
.nodeset v(xfe_a.xbias.fdiode)={op_0030}
.nodeset v(xfe_b.xbias.fdiode)={op_0030}
.nodeset v(xfe_c.xbias.fdiode)={op_0030}
.nodeset v(xfe_a.xbias.fgs)={op_0031}
.nodeset v(xfe_b.xbias.fgs)={op_0031}
.nodeset v(xfe_c.xbias.fgs)={op_0031}
.nodeset v(xfe_a.xbias.fls)={op_0032}
.nodeset v(xfe_b.xbias.fls)={op_0032}
.nodeset v(xfe_c.xbias.fls)={op_0032}
.nodeset v(xfe_a.xbias.ftail)={op_0033}
.nodeset v(xfe_b.xbias.ftail)={op_0033}
.nodeset v(xfe_c.xbias.ftail)={op_0033}
.nodeset v(xfe_a.xbias.gdiode)={op_0034}
.nodeset v(xfe_b.xbias.gdiode)={op_0034}
.nodeset v(xfe_c.xbias.gdiode)={op_0034}
.nodeset v(xfe_a.xbias.gsrc)={op_0035}
.nodeset v(xfe_b.xbias.gsrc)={op_0035}
.nodeset v(xfe_c.xbias.gsrc)={op_0035}
.nodeset v(xfe_a.xbias.gtail)={op_0036}
.nodeset v(xfe_b.xbias.gtail)={op_0036}
.nodeset v(xfe_c.xbias.gtail)={op_0036}
.nodeset v(xfe_a.xbias.ldiode)={op_0037}
.nodeset v(xfe_b.xbias.ldiode)={op_0037}
.nodeset v(xfe_c.xbias.ldiode)={op_0037}
.nodeset v(xfe_a.xbias.lsrc)={op_0038}
.nodeset v(xfe_b.xbias.lsrc)={op_0038}
.nodeset v(xfe_c.xbias.lsrc)={op_0038}
.nodeset v(xfe_a.xbias.ltail)={op_0039}
.nodeset v(xfe_b.xbias.ltail)={op_0039}
.nodeset v(xfe_c.xbias.ltail)={op_0039}
.nodeset v(xfe_a.xbias.midb)={op_0040}
.nodeset v(xfe_b.xbias.midb)={op_0040}
.nodeset v(xfe_c.xbias.midb)={op_0040}
.nodeset v(xfe_a.xbias.ncore)={op_0041}
.nodeset v(xfe_b.xbias.ncore)={op_0041}
.nodeset v(xfe_c.xbias.ncore)={op_0041}
.nodeset v(xfe_a.xbias.pcore)={op_0042}
.nodeset v(xfe_b.xbias.pcore)={op_0042}
.nodeset v(xfe_c.xbias.pcore)={op_0042}
.nodeset v(xfe_a.xbias.prg)={op_0043}
.nodeset v(xfe_b.xbias.prg)={op_0043}
.nodeset v(xfe_c.xbias.prg)={op_0043}
.nodeset v(xfe_a.xbias.prl)={op_0044}
.nodeset v(xfe_b.xbias.prl)={op_0044}
.nodeset v(xfe_c.xbias.prl)={op_0044}
.nodeset v(xfe_a.xbias.r1)={op_0045}
.nodeset v(xfe_b.xbias.r1)={op_0045}
.nodeset v(xfe_c.xbias.r1)={op_0045}
.nodeset v(xfe_a.xbias.r2)={op_0046}
.nodeset v(xfe_b.xbias.r2)={op_0046}
.nodeset v(xfe_c.xbias.r2)={op_0046}
.nodeset v(xfe_a.xbias.r3)={op_0047}
.nodeset v(xfe_b.xbias.r3)={op_0047}
.nodeset v(xfe_c.xbias.r3)={op_0047}
.nodeset v(xfe_a.xbias.r4)={op_0048}
.nodeset v(xfe_b.xbias.r4)={op_0048}
.nodeset v(xfe_c.xbias.r4)={op_0048}
.nodeset v(xfe_a.xbias.r5)={op_0049}
.nodeset v(xfe_b.xbias.r5)={op_0049}
.nodeset v(xfe_c.xbias.r5)={op_0049}
.nodeset v(xfe_a.xbias.r6)={op_0050}
.nodeset v(xfe_b.xbias.r6)={op_0050}
.nodeset v(xfe_c.xbias.r6)={op_0050}
.nodeset v(xfe_a.xbias.r7)={op_0051}
.nodeset v(xfe_b.xbias.r7)={op_0051}
.nodeset v(xfe_c.xbias.r7)={op_0051}
.nodeset v(xfe_a.xbias.rtop)={op_0052}
.nodeset v(xfe_b.xbias.rtop)={op_0052}
.nodeset v(xfe_c.xbias.rtop)={op_0052}
.nodeset v(xfe_a.xbias.srcaa)={op_0053}
.nodeset v(xfe_b.xbias.srcaa)={op_0053}
.nodeset v(xfe_c.xbias.srcaa)={op_0053}
.nodeset v(xfe_a.xbias.srcax)={op_0054}
.nodeset v(xfe_b.xbias.srcax)={op_0054}
.nodeset v(xfe_c.xbias.srcax)={op_0054}
.nodeset v(xfe_a.xbias.srcbb)={op_0055}
.nodeset v(xfe_b.xbias.srcbb)={op_0055}
.nodeset v(xfe_c.xbias.srcbb)={op_0055}
.nodeset v(xfe_a.xbias.srcbx)={op_0056}
.nodeset v(xfe_b.xbias.srcbx)={op_0056}
.nodeset v(xfe_c.xbias.srcbx)={op_0056}
.nodeset v(xfe_a.xbias.stacka)={op_0057}
.nodeset v(xfe_b.xbias.stacka)={op_0057}
.nodeset v(xfe_c.xbias.stacka)={op_0057}
.nodeset v(xfe_a.xbias.stackb)={op_0058}
.nodeset v(xfe_b.xbias.stackb)={op_0058}
.nodeset v(xfe_c.xbias.stackb)={op_0058}
.nodeset v(xfe_a.xbias.stackbc)={op_0059}
.nodeset v(xfe_b.xbias.stackbc)={op_0059}
.nodeset v(xfe_c.xbias.stackbc)={op_0059}
.nodeset v(xfe_a.xbias.start)={op_0060}
.nodeset v(xfe_b.xbias.start)={op_0060}
.nodeset v(xfe_c.xbias.start)={op_0060}
.nodeset v(xfe_a.xbias.sumin)={op_0061}
.nodeset v(xfe_b.xbias.sumin)={op_0061}
.nodeset v(xfe_c.xbias.sumin)={op_0061}
.nodeset v(xfe_a.xbias.trickle)={op_0062}
.nodeset v(xfe_b.xbias.trickle)={op_0062}
.nodeset v(xfe_c.xbias.trickle)={op_0062}
.nodeset v(xfe_a.xbias.up1)={op_0063}
.nodeset v(xfe_b.xbias.up1)={op_0063}
.nodeset v(xfe_c.xbias.up1)={op_0063}
.nodeset v(xfe_a.xbias.up2)={op_0064}
.nodeset v(xfe_b.xbias.up2)={op_0064}
.nodeset v(xfe_c.xbias.up2)={op_0064}
.nodeset v(xfe_a.xbias.vbpc)={op_0065}
.nodeset v(xfe_b.xbias.vbpc)={op_0065}
.nodeset v(xfe_c.xbias.vbpc)={op_0065}
.nodeset v(xfe_a.xbias.vgcopy)={op_0066}
.nodeset v(xfe_b.xbias.vgcopy)={op_0066}
.nodeset v(xfe_c.xbias.vgcopy)={op_0066}
.nodeset v(xfe_a.xctrl.q0)={op_0067}
.nodeset v(xfe_b.xctrl.q0)={op_0067}
.nodeset v(xfe_c.xctrl.q0)={op_0067}
.nodeset v(xfe_c.xlate.q0)={op_0067}
.nodeset v(xfe_a.xctrl.q1)={op_0068}
.nodeset v(xfe_b.xctrl.q1)={op_0068}
.nodeset v(xfe_c.xctrl.q1)={op_0068}
.nodeset v(xfe_c.xlate.q1)={op_0068}
.nodeset v(xfe_a.xctrl.xen1.net2)={op_0069}
.nodeset v(xfe_b.xctrl.xen1.net2)={op_0069}
.nodeset v(xfe_c.xctrl.xen1.net2)={op_0069}
.nodeset v(xfe_c.xlate.xen1.net2)={op_0069}
.nodeset v(xfe_a.xctrl.xen1.net3)={op_0070}
.nodeset v(xfe_b.xctrl.xen1.net3)={op_0070}
.nodeset v(xfe_c.xctrl.xen1.net3)={op_0070}
.nodeset v(xfe_c.xlate.xen1.net3)={op_0070}
.nodeset v(xfe_a.xctrl.xen1_b.net1)={op_0071}
.nodeset v(xfe_b.xctrl.xen1_b.net1)={op_0071}
.nodeset v(xfe_c.xctrl.xen1_b.net1)={op_0071}
.nodeset v(xfe_c.xlate.xen1_b.net1)={op_0071}
.nodeset v(xfe_a.xctrl.xen2.net1)={op_0072}
.nodeset v(xfe_b.xctrl.xen2.net1)={op_0072}
.nodeset v(xfe_c.xctrl.xen2.net1)={op_0072}
.nodeset v(xfe_c.xlate.xen2.net1)={op_0072}
.nodeset v(xfe_a.xctrl.xen3.net2)={op_0073}
.nodeset v(xfe_b.xctrl.xen3.net2)={op_0073}
.nodeset v(xfe_c.xctrl.xen3.net2)={op_0073}
.nodeset v(xfe_c.xlate.xen3.net2)={op_0073}
.nodeset v(xfe_a.xctrl.xen3.net4)={op_0074}
.nodeset v(xfe_b.xctrl.xen3.net4)={op_0074}
.nodeset v(xfe_c.xctrl.xen3.net4)={op_0074}
.nodeset v(xfe_c.xlate.xen3.net4)={op_0074}
.nodeset v(xfe_a.xctrl.xen3_b.net1)={op_0075}
.nodeset v(xfe_b.xctrl.xen3_b.net1)={op_0075}
.nodeset v(xfe_c.xctrl.xen3_b.net1)={op_0075}
.nodeset v(xfe_c.xlate.xen3_b.net1)={op_0075}
.nodeset v(xfe_a.xctrl.xq0.clkneg)={op_0076}
.nodeset v(xfe_b.xctrl.xq0.clkneg)={op_0076}
.nodeset v(xfe_c.xctrl.xq0.clkneg)={op_0076}
.nodeset v(xfe_c.xlate.xq0.clkneg)={op_0076}
.nodeset v(xfe_a.xctrl.xq0.clkpos)={op_0077}
.nodeset v(xfe_b.xctrl.xq0.clkpos)={op_0077}
.nodeset v(xfe_c.xctrl.xq0.clkpos)={op_0077}
.nodeset v(xfe_c.xlate.xq0.clkpos)={op_0077}
.nodeset v(xfe_a.xctrl.xq0.db)={op_0078}
.nodeset v(xfe_b.xctrl.xq0.db)={op_0078}
.nodeset v(xfe_c.xctrl.xq0.db)={op_0078}
.nodeset v(xfe_c.xlate.xq0.db)={op_0078}
.nodeset v(xfe_a.xctrl.xq0.net1)={op_0079}
.nodeset v(xfe_b.xctrl.xq0.net1)={op_0079}
.nodeset v(xfe_c.xctrl.xq0.net1)={op_0079}
.nodeset v(xfe_c.xlate.xq0.net1)={op_0079}
.nodeset v(xfe_a.xctrl.xq0.net10)={op_0080}
.nodeset v(xfe_b.xctrl.xq0.net10)={op_0080}
.nodeset v(xfe_c.xctrl.xq0.net10)={op_0080}
.nodeset v(xfe_c.xlate.xq0.net10)={op_0080}
.nodeset v(xfe_a.xctrl.xq0.net11)={op_0081}
.nodeset v(xfe_b.xctrl.xq0.net11)={op_0081}
.nodeset v(xfe_c.xctrl.xq0.net11)={op_0081}
.nodeset v(xfe_c.xlate.xq0.net11)={op_0081}
.nodeset v(xfe_a.xctrl.xq0.net12)={op_0082}
.nodeset v(xfe_b.xctrl.xq0.net12)={op_0082}
.nodeset v(xfe_c.xctrl.xq0.net12)={op_0082}
.nodeset v(xfe_c.xlate.xq0.net12)={op_0082}
.nodeset v(xfe_a.xctrl.xq0.net2)={op_0083}
.nodeset v(xfe_b.xctrl.xq0.net2)={op_0083}
.nodeset v(xfe_c.xctrl.xq0.net2)={op_0083}
.nodeset v(xfe_c.xlate.xq0.net2)={op_0083}
.nodeset v(xfe_a.xctrl.xq0.net3)={op_0084}
.nodeset v(xfe_b.xctrl.xq0.net3)={op_0084}
.nodeset v(xfe_c.xctrl.xq0.net3)={op_0084}
.nodeset v(xfe_c.xlate.xq0.net3)={op_0084}
.nodeset v(xfe_a.xctrl.xq0.net4)={op_0085}
.nodeset v(xfe_b.xctrl.xq0.net4)={op_0085}
.nodeset v(xfe_c.xctrl.xq0.net4)={op_0085}
.nodeset v(xfe_c.xlate.xq0.net4)={op_0085}
.nodeset v(xfe_a.xctrl.xq0.net5)={op_0086}
.nodeset v(xfe_b.xctrl.xq0.net5)={op_0086}
.nodeset v(xfe_c.xctrl.xq0.net5)={op_0086}
.nodeset v(xfe_c.xlate.xq0.net5)={op_0086}
.nodeset v(xfe_a.xctrl.xq0.net6)={op_0087}
.nodeset v(xfe_b.xctrl.xq0.net6)={op_0087}
.nodeset v(xfe_c.xctrl.xq0.net6)={op_0087}
.nodeset v(xfe_c.xlate.xq0.net6)={op_0087}
.nodeset v(xfe_a.xctrl.xq0.net7)={op_0088}
.nodeset v(xfe_b.xctrl.xq0.net7)={op_0088}
.nodeset v(xfe_c.xctrl.xq0.net7)={op_0088}
.nodeset v(xfe_c.xlate.xq0.net7)={op_0088}
.nodeset v(xfe_a.xctrl.xq0.net8)={op_0089}
.nodeset v(xfe_b.xctrl.xq0.net8)={op_0089}
.nodeset v(xfe_c.xctrl.xq0.net8)={op_0089}
.nodeset v(xfe_c.xlate.xq0.net8)={op_0089}
.nodeset v(xfe_a.xctrl.xq0.net9)={op_0090}
.nodeset v(xfe_b.xctrl.xq0.net9)={op_0090}
.nodeset v(xfe_c.xctrl.xq0.net9)={op_0090}
.nodeset v(xfe_c.xlate.xq0.net9)={op_0090}
.nodeset v(xfe_a.xctrl.xq1.clkneg)={op_0091}
.nodeset v(xfe_b.xctrl.xq1.clkneg)={op_0091}
.nodeset v(xfe_c.xctrl.xq1.clkneg)={op_0091}
.nodeset v(xfe_c.xlate.xq1.clkneg)={op_0091}
.nodeset v(xfe_a.xctrl.xq1.clkpos)={op_0092}
.nodeset v(xfe_b.xctrl.xq1.clkpos)={op_0092}
.nodeset v(xfe_c.xctrl.xq1.clkpos)={op_0092}
.nodeset v(xfe_c.xlate.xq1.clkpos)={op_0092}
.nodeset v(xfe_a.xctrl.xq1.db)={op_0093}
.nodeset v(xfe_b.xctrl.xq1.db)={op_0093}
.nodeset v(xfe_c.xctrl.xq1.db)={op_0093}
.nodeset v(xfe_c.xlate.xq1.db)={op_0093}
.nodeset v(xfe_a.xctrl.xq1.net1)={op_0094}
.nodeset v(xfe_b.xctrl.xq1.net1)={op_0094}
.nodeset v(xfe_c.xctrl.xq1.net1)={op_0094}
.nodeset v(xfe_c.xlate.xq1.net1)={op_0094}
.nodeset v(xfe_a.xctrl.xq1.net10)={op_0095}
.nodeset v(xfe_b.xctrl.xq1.net10)={op_0095}
.nodeset v(xfe_c.xctrl.xq1.net10)={op_0095}
.nodeset v(xfe_c.xlate.xq1.net10)={op_0095}
.nodeset v(xfe_a.xctrl.xq1.net11)={op_0096}
.nodeset v(xfe_b.xctrl.xq1.net11)={op_0096}
.nodeset v(xfe_c.xctrl.xq1.net11)={op_0096}
.nodeset v(xfe_c.xlate.xq1.net11)={op_0096}
.nodeset v(xfe_a.xctrl.xq1.net12)={op_0097}
.nodeset v(xfe_b.xctrl.xq1.net12)={op_0097}
.nodeset v(xfe_c.xctrl.xq1.net12)={op_0097}
.nodeset v(xfe_c.xlate.xq1.net12)={op_0097}
.nodeset v(xfe_a.xctrl.xq1.net2)={op_0098}
.nodeset v(xfe_b.xctrl.xq1.net2)={op_0098}
.nodeset v(xfe_c.xctrl.xq1.net2)={op_0098}
.nodeset v(xfe_c.xlate.xq1.net2)={op_0098}
.nodeset v(xfe_a.xctrl.xq1.net3)={op_0099}
.nodeset v(xfe_b.xctrl.xq1.net3)={op_0099}
.nodeset v(xfe_c.xctrl.xq1.net3)={op_0099}
.nodeset v(xfe_c.xlate.xq1.net3)={op_0099}
.nodeset v(xfe_a.xctrl.xq1.net4)={op_0100}
.nodeset v(xfe_b.xctrl.xq1.net4)={op_0100}
.nodeset v(xfe_c.xctrl.xq1.net4)={op_0100}
.nodeset v(xfe_c.xlate.xq1.net4)={op_0100}
.nodeset v(xfe_a.xctrl.xq1.net5)={op_0101}
.nodeset v(xfe_b.xctrl.xq1.net5)={op_0101}
.nodeset v(xfe_c.xctrl.xq1.net5)={op_0101}
.nodeset v(xfe_c.xlate.xq1.net5)={op_0101}
.nodeset v(xfe_a.xctrl.xq1.net6)={op_0102}
.nodeset v(xfe_b.xctrl.xq1.net6)={op_0102}
.nodeset v(xfe_c.xctrl.xq1.net6)={op_0102}
.nodeset v(xfe_c.xlate.xq1.net6)={op_0102}
.nodeset v(xfe_a.xctrl.xq1.net7)={op_0103}
.nodeset v(xfe_b.xctrl.xq1.net7)={op_0103}
.nodeset v(xfe_c.xctrl.xq1.net7)={op_0103}
.nodeset v(xfe_c.xlate.xq1.net7)={op_0103}
.nodeset v(xfe_a.xctrl.xq1.net8)={op_0104}
.nodeset v(xfe_b.xctrl.xq1.net8)={op_0104}
.nodeset v(xfe_c.xctrl.xq1.net8)={op_0104}
.nodeset v(xfe_c.xlate.xq1.net8)={op_0104}
.nodeset v(xfe_a.xctrl.xq1.net9)={op_0105}
.nodeset v(xfe_b.xctrl.xq1.net9)={op_0105}
.nodeset v(xfe_c.xctrl.xq1.net9)={op_0105}
.nodeset v(xfe_c.xlate.xq1.net9)={op_0105}
.nodeset v(xfe_a.xctrl.xsettle.net1)={op_0106}
.nodeset v(xfe_b.xctrl.xsettle.net1)={op_0106}
.nodeset v(xfe_c.xctrl.xsettle.net1)={op_0106}
.nodeset v(xfe_c.xlate.xsettle.net1)={op_0106}
.nodeset v(xfe_a.xctrl.xsettle.net2)={op_0107}
.nodeset v(xfe_b.xctrl.xsettle.net2)={op_0107}
.nodeset v(xfe_c.xctrl.xsettle.net2)={op_0107}
.nodeset v(xfe_c.xlate.xsettle.net2)={op_0107}
.nodeset v(xfe_a.xctrl.xsettle_b.b)={op_0108}
.nodeset v(xfe_b.xctrl.xsettle_b.b)={op_0108}
.nodeset v(xfe_c.xctrl.xsettle_b.b)={op_0108}
.nodeset v(xfe_c.xlate.xsettle_b.b)={op_0108}
.nodeset v(xfe_a.xctrl.xsettle_b.net1)={op_0109}
.nodeset v(xfe_b.xctrl.xsettle_b.net1)={op_0109}
.nodeset v(xfe_c.xctrl.xsettle_b.net1)={op_0109}
.nodeset v(xfe_c.xlate.xsettle_b.net1)={op_0109}
.nodeset v(xfe_a.xlna.cmo)={op_0110}
.nodeset v(xfe_b.xlna.cmo)={op_0110}
.nodeset v(xfe_c.xlna.cmo)={op_0110}
.nodeset v(xfe_a.xlna.gate_n)={op_0111}
.nodeset v(xfe_b.xlna.gate_n)={op_0111}
.nodeset v(xfe_c.xlna.gate_n)={op_0111}
.nodeset v(xfe_a.xlna.gate_p)={op_0112}
.nodeset v(xfe_b.xlna.gate_p)={op_0112}
.nodeset v(xfe_c.xlna.gate_p)={op_0112}
.nodeset v(xfe_a.xlna.s1n)={op_0113}
.nodeset v(xfe_b.xlna.s1n)={op_0113}
.nodeset v(xfe_c.xlna.s1n)={op_0113}
.nodeset v(xfe_a.xlna.s1p)={op_0114}
.nodeset v(xfe_b.xlna.s1p)={op_0114}
.nodeset v(xfe_c.xlna.s1p)={op_0114}
.nodeset v(xfe_a.xlna.tail_ctl)={op_0115}
.nodeset v(xfe_b.xlna.tail_ctl)={op_0115}
.nodeset v(xfe_c.xlna.tail_ctl)={op_0115}
.nodeset v(xfe_a.xlna.xcm1.dsen)={op_0116}
.nodeset v(xfe_b.xlna.xcm1.dsen)={op_0116}
.nodeset v(xfe_c.xlna.xcm1.dsen)={op_0116}
.nodeset v(xfe_a.xlna.xcm1.rda1)={op_0117}
.nodeset v(xfe_b.xlna.xcm1.rda1)={op_0117}
.nodeset v(xfe_c.xlna.xcm1.rda1)={op_0117}
.nodeset v(xfe_a.xlna.xcm1.rda10)={op_0118}
.nodeset v(xfe_b.xlna.xcm1.rda10)={op_0118}
.nodeset v(xfe_c.xlna.xcm1.rda10)={op_0118}
.nodeset v(xfe_a.xlna.xcm1.rda11)={op_0119}
.nodeset v(xfe_b.xlna.xcm1.rda11)={op_0119}
.nodeset v(xfe_c.xlna.xcm1.rda11)={op_0119}
.nodeset v(xfe_a.xlna.xcm1.rda2)={op_0120}
.nodeset v(xfe_b.xlna.xcm1.rda2)={op_0120}
.nodeset v(xfe_c.xlna.xcm1.rda2)={op_0120}
.nodeset v(xfe_a.xlna.xcm1.rda3)={op_0121}
.nodeset v(xfe_b.xlna.xcm1.rda3)={op_0121}
.nodeset v(xfe_c.xlna.xcm1.rda3)={op_0121}
.nodeset v(xfe_a.xlna.xcm1.rda4)={op_0122}
.nodeset v(xfe_b.xlna.xcm1.rda4)={op_0122}
.nodeset v(xfe_c.xlna.xcm1.rda4)={op_0122}
.nodeset v(xfe_a.xlna.xcm1.rda5)={op_0123}
.nodeset v(xfe_b.xlna.xcm1.rda5)={op_0123}
.nodeset v(xfe_c.xlna.xcm1.rda5)={op_0123}
.nodeset v(xfe_a.xlna.xcm1.rda6)={op_0124}
.nodeset v(xfe_b.xlna.xcm1.rda6)={op_0124}
.nodeset v(xfe_c.xlna.xcm1.rda6)={op_0124}
.nodeset v(xfe_a.xlna.xcm1.rda7)={op_0125}
.nodeset v(xfe_b.xlna.xcm1.rda7)={op_0125}
.nodeset v(xfe_c.xlna.xcm1.rda7)={op_0125}
.nodeset v(xfe_a.xlna.xcm1.rda8)={op_0126}
.nodeset v(xfe_b.xlna.xcm1.rda8)={op_0126}
.nodeset v(xfe_c.xlna.xcm1.rda8)={op_0126}
.nodeset v(xfe_a.xlna.xcm1.rda9)={op_0127}
.nodeset v(xfe_b.xlna.xcm1.rda9)={op_0127}
.nodeset v(xfe_c.xlna.xcm1.rda9)={op_0127}
.nodeset v(xfe_a.xlna.xcm1.rdb1)={op_0128}
.nodeset v(xfe_b.xlna.xcm1.rdb1)={op_0128}
.nodeset v(xfe_c.xlna.xcm1.rdb1)={op_0128}
.nodeset v(xfe_a.xlna.xcm1.rdb10)={op_0129}
.nodeset v(xfe_b.xlna.xcm1.rdb10)={op_0129}
.nodeset v(xfe_c.xlna.xcm1.rdb10)={op_0129}
.nodeset v(xfe_a.xlna.xcm1.rdb11)={op_0130}
.nodeset v(xfe_b.xlna.xcm1.rdb11)={op_0130}
.nodeset v(xfe_c.xlna.xcm1.rdb11)={op_0130}
.nodeset v(xfe_a.xlna.xcm1.rdb2)={op_0131}
.nodeset v(xfe_b.xlna.xcm1.rdb2)={op_0131}
.nodeset v(xfe_c.xlna.xcm1.rdb2)={op_0131}
.nodeset v(xfe_a.xlna.xcm1.rdb3)={op_0132}
.nodeset v(xfe_b.xlna.xcm1.rdb3)={op_0132}
.nodeset v(xfe_c.xlna.xcm1.rdb3)={op_0132}
.nodeset v(xfe_a.xlna.xcm1.rdb4)={op_0133}
.nodeset v(xfe_b.xlna.xcm1.rdb4)={op_0133}
.nodeset v(xfe_c.xlna.xcm1.rdb4)={op_0133}
.nodeset v(xfe_a.xlna.xcm1.rdb5)={op_0134}
.nodeset v(xfe_b.xlna.xcm1.rdb5)={op_0134}
.nodeset v(xfe_c.xlna.xcm1.rdb5)={op_0134}
.nodeset v(xfe_a.xlna.xcm1.rdb6)={op_0135}
.nodeset v(xfe_b.xlna.xcm1.rdb6)={op_0135}
.nodeset v(xfe_c.xlna.xcm1.rdb6)={op_0135}
.nodeset v(xfe_a.xlna.xcm1.rdb7)={op_0136}
.nodeset v(xfe_b.xlna.xcm1.rdb7)={op_0136}
.nodeset v(xfe_c.xlna.xcm1.rdb7)={op_0136}
.nodeset v(xfe_a.xlna.xcm1.rdb8)={op_0137}
.nodeset v(xfe_b.xlna.xcm1.rdb8)={op_0137}
.nodeset v(xfe_c.xlna.xcm1.rdb8)={op_0137}
.nodeset v(xfe_a.xlna.xcm1.rdb9)={op_0138}
.nodeset v(xfe_b.xlna.xcm1.rdb9)={op_0138}
.nodeset v(xfe_c.xlna.xcm1.rdb9)={op_0138}
.nodeset v(xfe_a.xlna.xcm1.sa1)={op_0139}
.nodeset v(xfe_b.xlna.xcm1.sa1)={op_0139}
.nodeset v(xfe_c.xlna.xcm1.sa1)={op_0139}
.nodeset v(xfe_a.xlna.xcm1.sa2)={op_0140}
.nodeset v(xfe_b.xlna.xcm1.sa2)={op_0140}
.nodeset v(xfe_c.xlna.xcm1.sa2)={op_0140}
.nodeset v(xfe_a.xlna.xcm1.sb1)={op_0141}
.nodeset v(xfe_b.xlna.xcm1.sb1)={op_0141}
.nodeset v(xfe_c.xlna.xcm1.sb1)={op_0141}
.nodeset v(xfe_a.xlna.xcm1.sb2)={op_0142}
.nodeset v(xfe_b.xlna.xcm1.sb2)={op_0142}
.nodeset v(xfe_c.xlna.xcm1.sb2)={op_0142}
.nodeset v(xfe_a.xlna.xcm1.ta1)={op_0143}
.nodeset v(xfe_b.xlna.xcm1.ta1)={op_0143}
.nodeset v(xfe_c.xlna.xcm1.ta1)={op_0143}
.nodeset v(xfe_a.xlna.xcm1.ta2)={op_0144}
.nodeset v(xfe_b.xlna.xcm1.ta2)={op_0144}
.nodeset v(xfe_c.xlna.xcm1.ta2)={op_0144}
.nodeset v(xfe_a.xlna.xcm1.tb1)={op_0145}
.nodeset v(xfe_b.xlna.xcm1.tb1)={op_0145}
.nodeset v(xfe_c.xlna.xcm1.tb1)={op_0145}
.nodeset v(xfe_a.xlna.xcm1.tb2)={op_0146}
.nodeset v(xfe_b.xlna.xcm1.tb2)={op_0146}
.nodeset v(xfe_c.xlna.xcm1.tb2)={op_0146}
.nodeset v(xfe_a.xlna.xcmfb.sense)={op_0147}
.nodeset v(xfe_b.xlna.xcmfb.sense)={op_0147}
.nodeset v(xfe_c.xlna.xcmfb.sense)={op_0147}
.nodeset v(xfe_a.xlna.xcmfb.ta)={op_0148}
.nodeset v(xfe_b.xlna.xcmfb.ta)={op_0148}
.nodeset v(xfe_c.xlna.xcmfb.ta)={op_0148}
.nodeset v(xfe_a.xlna.xcmfb.tb)={op_0149}
.nodeset v(xfe_b.xlna.xcmfb.tb)={op_0149}
.nodeset v(xfe_c.xlna.xcmfb.tb)={op_0149}
.nodeset v(xfe_a.xlna.xnet.xrn_gate_a)={op_0150}
.nodeset v(xfe_b.xlna.xnet.xrn_gate_a)={op_0150}
.nodeset v(xfe_c.xlna.xnet.xrn_gate_a)={op_0150}
.nodeset v(xfe_a.xlna.xnet.xrn_gate_b)={op_0151}
.nodeset v(xfe_b.xlna.xnet.xrn_gate_b)={op_0151}
.nodeset v(xfe_c.xlna.xnet.xrn_gate_b)={op_0151}
.nodeset v(xfe_a.xlna.xnet.xrn_gate_mid)={op_0152}
.nodeset v(xfe_b.xlna.xnet.xrn_gate_mid)={op_0152}
.nodeset v(xfe_c.xlna.xnet.xrn_gate_mid)={op_0152}
.nodeset v(xfe_a.xlna.xnet.xrn_inner_a)={op_0153}
.nodeset v(xfe_b.xlna.xnet.xrn_inner_a)={op_0153}
.nodeset v(xfe_c.xlna.xnet.xrn_inner_a)={op_0153}
.nodeset v(xfe_a.xlna.xnet.xrn_inner_b)={op_0154}
.nodeset v(xfe_b.xlna.xnet.xrn_inner_b)={op_0154}
.nodeset v(xfe_c.xlna.xnet.xrn_inner_b)={op_0154}
.nodeset v(xfe_a.xlna.xnet.xrn_mid)={op_0155}
.nodeset v(xfe_b.xlna.xnet.xrn_mid)={op_0155}
.nodeset v(xfe_c.xlna.xnet.xrn_mid)={op_0155}
.nodeset v(xfe_a.xlna.xnet.xrp_gate_a)={op_0156}
.nodeset v(xfe_b.xlna.xnet.xrp_gate_a)={op_0156}
.nodeset v(xfe_c.xlna.xnet.xrp_gate_a)={op_0156}
.nodeset v(xfe_a.xlna.xnet.xrp_gate_b)={op_0157}
.nodeset v(xfe_b.xlna.xnet.xrp_gate_b)={op_0157}
.nodeset v(xfe_c.xlna.xnet.xrp_gate_b)={op_0157}
.nodeset v(xfe_a.xlna.xnet.xrp_gate_mid)={op_0158}
.nodeset v(xfe_b.xlna.xnet.xrp_gate_mid)={op_0158}
.nodeset v(xfe_c.xlna.xnet.xrp_gate_mid)={op_0158}
.nodeset v(xfe_a.xlna.xnet.xrp_inner_a)={op_0159}
.nodeset v(xfe_b.xlna.xnet.xrp_inner_a)={op_0159}
.nodeset v(xfe_c.xlna.xnet.xrp_inner_a)={op_0159}
.nodeset v(xfe_a.xlna.xnet.xrp_inner_b)={op_0160}
.nodeset v(xfe_b.xlna.xnet.xrp_inner_b)={op_0160}
.nodeset v(xfe_c.xlna.xnet.xrp_inner_b)={op_0160}
.nodeset v(xfe_a.xlna.xnet.xrp_mid)={op_0161}
.nodeset v(xfe_b.xlna.xnet.xrp_mid)={op_0161}
.nodeset v(xfe_c.xlna.xnet.xrp_mid)={op_0161}
.nodeset v(xfe_a.xlna.xota.alarm)={op_0162}
.nodeset v(xfe_b.xlna.xota.alarm)={op_0162}
.nodeset v(xfe_c.xlna.xota.alarm)={op_0162}
.nodeset v(xfe_a.xlna.xota.ns)={op_0163}
.nodeset v(xfe_b.xlna.xota.ns)={op_0163}
.nodeset v(xfe_c.xlna.xota.ns)={op_0163}
.nodeset v(xfe_a.xlna.xota.ps)={op_0164}
.nodeset v(xfe_b.xlna.xota.ps)={op_0164}
.nodeset v(xfe_c.xlna.xota.ps)={op_0164}
.nodeset v(xfe_a.xlna.xota.rescue)={op_0165}
.nodeset v(xfe_b.xlna.xota.rescue)={op_0165}
.nodeset v(xfe_c.xlna.xota.rescue)={op_0165}
.nodeset v(xfe_a.xlna.xota.t2)={op_0166}
.nodeset v(xfe_b.xlna.xota.t2)={op_0166}
.nodeset v(xfe_c.xlna.xota.t2)={op_0166}
.nodeset v(xfe_a.xlna.xota.zn)={op_0167}
.nodeset v(xfe_b.xlna.xota.zn)={op_0167}
.nodeset v(xfe_c.xlna.xota.zn)={op_0167}
.nodeset v(xfe_a.xlna.xota.zp)={op_0168}
.nodeset v(xfe_b.xlna.xota.zp)={op_0168}
.nodeset v(xfe_c.xlna.xota.zp)={op_0168}
.nodeset v(xfe_a.xlna.xservo.follow)={op_0169}
.nodeset v(xfe_b.xlna.xservo.follow)={op_0169}
.nodeset v(xfe_c.xlna.xservo.follow)={op_0169}
.nodeset v(xfe_a.xlna.xservo.hold)={op_0170}
.nodeset v(xfe_b.xlna.xservo.hold)={op_0170}
.nodeset v(xfe_c.xlna.xservo.hold)={op_0170}
.nodeset v(xfe_a.xlna.xservo.lift)={op_0171}
.nodeset v(xfe_b.xlna.xservo.lift)={op_0171}
.nodeset v(xfe_c.xlna.xservo.lift)={op_0171}
.nodeset v(xfe_a.xlna.xservo.rest)={op_0172}
.nodeset v(xfe_b.xlna.xservo.rest)={op_0172}
.nodeset v(xfe_c.xlna.xservo.rest)={op_0172}
.nodeset v(xfe_a.xlna.xservo.rr1)={op_0173}
.nodeset v(xfe_b.xlna.xservo.rr1)={op_0173}
.nodeset v(xfe_c.xlna.xservo.rr1)={op_0173}
.nodeset v(xfe_a.xlna.xservo.rr2)={op_0174}
.nodeset v(xfe_b.xlna.xservo.rr2)={op_0174}
.nodeset v(xfe_c.xlna.xservo.rr2)={op_0174}
.nodeset v(xfe_a.xlna.xservo.rr3)={op_0175}
.nodeset v(xfe_b.xlna.xservo.rr3)={op_0175}
.nodeset v(xfe_c.xlna.xservo.rr3)={op_0175}
.nodeset v(xfe_a.xlna.xservo.rr4)={op_0176}
.nodeset v(xfe_b.xlna.xservo.rr4)={op_0176}
.nodeset v(xfe_c.xlna.xservo.rr4)={op_0176}
.nodeset v(xfe_a.xlna.xservo.rr5)={op_0177}
.nodeset v(xfe_b.xlna.xservo.rr5)={op_0177}
.nodeset v(xfe_c.xlna.xservo.rr5)={op_0177}
.nodeset v(xfe_a.xlna.xservo.rs1)={op_0178}
.nodeset v(xfe_b.xlna.xservo.rs1)={op_0178}
.nodeset v(xfe_c.xlna.xservo.rs1)={op_0178}
.nodeset v(xfe_a.xlna.xservo.rs2)={op_0179}
.nodeset v(xfe_b.xlna.xservo.rs2)={op_0179}
.nodeset v(xfe_c.xlna.xservo.rs2)={op_0179}
.nodeset v(xfe_a.xlna.xservo.rs3)={op_0180}
.nodeset v(xfe_b.xlna.xservo.rs3)={op_0180}
.nodeset v(xfe_c.xlna.xservo.rs3)={op_0180}
.nodeset v(xfe_a.xlna.xservo.rs4)={op_0181}
.nodeset v(xfe_b.xlna.xservo.rs4)={op_0181}
.nodeset v(xfe_c.xlna.xservo.rs4)={op_0181}
.nodeset v(xfe_a.xlna.xservo.rs5)={op_0182}
.nodeset v(xfe_b.xlna.xservo.rs5)={op_0182}
.nodeset v(xfe_c.xlna.xservo.rs5)={op_0182}
.nodeset v(xfe_a.xlna.xservo.sense_load)={op_0183}
.nodeset v(xfe_b.xlna.xservo.sense_load)={op_0183}
.nodeset v(xfe_c.xlna.xservo.sense_load)={op_0183}
.nodeset v(xfe_a.xlna.xservo.shift)={op_0184}
.nodeset v(xfe_b.xlna.xservo.shift)={op_0184}
.nodeset v(xfe_c.xlna.xservo.shift)={op_0184}
.nodeset v(xfe_a.xlna.xservo.sink_gate)={op_0185}
.nodeset v(xfe_b.xlna.xservo.sink_gate)={op_0185}
.nodeset v(xfe_c.xlna.xservo.sink_gate)={op_0185}
.nodeset v(xfe_a.xlna.xservo.source_gate)={op_0186}
.nodeset v(xfe_b.xlna.xservo.source_gate)={op_0186}
.nodeset v(xfe_c.xlna.xservo.source_gate)={op_0186}
.nodeset v(xfe_a.xlna.xservo.tail)={op_0187}
.nodeset v(xfe_b.xlna.xservo.tail)={op_0187}
.nodeset v(xfe_c.xlna.xservo.tail)={op_0187}
.nodeset v(xfe_a.xlna.xservo.tail_r)={op_0188}
.nodeset v(xfe_b.xlna.xservo.tail_r)={op_0188}
.nodeset v(xfe_c.xlna.xservo.tail_r)={op_0188}
.nodeset v(xfe_a.xlna.xservo.tail_s)={op_0189}
.nodeset v(xfe_b.xlna.xservo.tail_s)={op_0189}
.nodeset v(xfe_c.xlna.xservo.tail_s)={op_0189}
.nodeset v(xfe_a.xpga.cmc)={op_0190}
.nodeset v(xfe_b.xpga.cmc)={op_0190}
.nodeset v(xfe_c.xpga.cmc)={op_0190}
.nodeset v(xfe_a.xpga.sum_n)={op_0191}
.nodeset v(xfe_b.xpga.sum_n)={op_0191}
.nodeset v(xfe_c.xpga.sum_n)={op_0191}
.nodeset v(xfe_a.xpga.sum_p)={op_0192}
.nodeset v(xfe_b.xpga.sum_p)={op_0192}
.nodeset v(xfe_c.xpga.sum_p)={op_0192}
.nodeset v(xfe_a.xpga.xcmfb.ref)={op_0193}
.nodeset v(xfe_b.xpga.xcmfb.ref)={op_0193}
.nodeset v(xfe_c.xpga.xcmfb.ref)={op_0193}
.nodeset v(xfe_a.xpga.xcmfb.sense)={op_0194}
.nodeset v(xfe_b.xpga.xcmfb.sense)={op_0194}
.nodeset v(xfe_c.xpga.xcmfb.sense)={op_0194}
.nodeset v(xfe_a.xpga.xcmfb.tail1)={op_0195}
.nodeset v(xfe_b.xpga.xcmfb.tail1)={op_0195}
.nodeset v(xfe_c.xpga.xcmfb.tail1)={op_0195}
.nodeset v(xfe_a.xpga.xcmfb.tail2)={op_0196}
.nodeset v(xfe_b.xpga.xcmfb.tail2)={op_0196}
.nodeset v(xfe_c.xpga.xcmfb.tail2)={op_0196}
.nodeset v(xfe_a.xpga.xnet.p1n)={op_0197}
.nodeset v(xfe_b.xpga.xnet.p1n)={op_0197}
.nodeset v(xfe_c.xpga.xnet.p1n)={op_0197}
.nodeset v(xfe_a.xpga.xnet.p1p)={op_0198}
.nodeset v(xfe_b.xpga.xnet.p1p)={op_0198}
.nodeset v(xfe_c.xpga.xnet.p1p)={op_0198}
.nodeset v(xfe_a.xpga.xnet.p2an)={op_0199}
.nodeset v(xfe_b.xpga.xnet.p2an)={op_0199}
.nodeset v(xfe_c.xpga.xnet.p2an)={op_0199}
.nodeset v(xfe_a.xpga.xnet.p2ap)={op_0200}
.nodeset v(xfe_b.xpga.xnet.p2ap)={op_0200}
.nodeset v(xfe_c.xpga.xnet.p2ap)={op_0200}
.nodeset v(xfe_a.xpga.xnet.p2bn)={op_0201}
.nodeset v(xfe_b.xpga.xnet.p2bn)={op_0201}
.nodeset v(xfe_c.xpga.xnet.p2bn)={op_0201}
.nodeset v(xfe_a.xpga.xnet.p2bp)={op_0202}
.nodeset v(xfe_b.xpga.xnet.p2bp)={op_0202}
.nodeset v(xfe_c.xpga.xnet.p2bp)={op_0202}
.nodeset v(xfe_a.xpga.xnet.p3an)={op_0203}
.nodeset v(xfe_b.xpga.xnet.p3an)={op_0203}
.nodeset v(xfe_c.xpga.xnet.p3an)={op_0203}
.nodeset v(xfe_a.xpga.xnet.p3ap)={op_0204}
.nodeset v(xfe_b.xpga.xnet.p3ap)={op_0204}
.nodeset v(xfe_c.xpga.xnet.p3ap)={op_0204}
.nodeset v(xfe_a.xpga.xnet.p3bn)={op_0205}
.nodeset v(xfe_b.xpga.xnet.p3bn)={op_0205}
.nodeset v(xfe_c.xpga.xnet.p3bn)={op_0205}
.nodeset v(xfe_a.xpga.xnet.p3bp)={op_0206}
.nodeset v(xfe_b.xpga.xnet.p3bp)={op_0206}
.nodeset v(xfe_c.xpga.xnet.p3bp)={op_0206}
.nodeset v(xfe_a.xpga.xnet.p3cn)={op_0207}
.nodeset v(xfe_b.xpga.xnet.p3cn)={op_0207}
.nodeset v(xfe_c.xpga.xnet.p3cn)={op_0207}
.nodeset v(xfe_a.xpga.xnet.p3cp)={op_0208}
.nodeset v(xfe_b.xpga.xnet.p3cp)={op_0208}
.nodeset v(xfe_c.xpga.xnet.p3cp)={op_0208}
.nodeset v(xfe_a.xpga.xnet.p3dn)={op_0209}
.nodeset v(xfe_b.xpga.xnet.p3dn)={op_0209}
.nodeset v(xfe_c.xpga.xnet.p3dn)={op_0209}
.nodeset v(xfe_a.xpga.xnet.p3dp)={op_0210}
.nodeset v(xfe_b.xpga.xnet.p3dp)={op_0210}
.nodeset v(xfe_c.xpga.xnet.p3dp)={op_0210}
.nodeset v(xfe_a.xpga.xnet.xrfn.gate_a)={op_0211}
.nodeset v(xfe_b.xpga.xnet.xrfn.gate_a)={op_0211}
.nodeset v(xfe_c.xpga.xnet.xrfn.gate_a)={op_0211}
.nodeset v(xfe_a.xpga.xnet.xrfn.gate_b)={op_0212}
.nodeset v(xfe_b.xpga.xnet.xrfn.gate_b)={op_0212}
.nodeset v(xfe_c.xpga.xnet.xrfn.gate_b)={op_0212}
.nodeset v(xfe_a.xpga.xnet.xrfn.gate_mid)={op_0213}
.nodeset v(xfe_b.xpga.xnet.xrfn.gate_mid)={op_0213}
.nodeset v(xfe_c.xpga.xnet.xrfn.gate_mid)={op_0213}
.nodeset v(xfe_a.xpga.xnet.xrfn.inner_a)={op_0214}
.nodeset v(xfe_b.xpga.xnet.xrfn.inner_a)={op_0214}
.nodeset v(xfe_c.xpga.xnet.xrfn.inner_a)={op_0214}
.nodeset v(xfe_a.xpga.xnet.xrfn.inner_b)={op_0215}
.nodeset v(xfe_b.xpga.xnet.xrfn.inner_b)={op_0215}
.nodeset v(xfe_c.xpga.xnet.xrfn.inner_b)={op_0215}
.nodeset v(xfe_a.xpga.xnet.xrfn.mid)={op_0216}
.nodeset v(xfe_b.xpga.xnet.xrfn.mid)={op_0216}
.nodeset v(xfe_c.xpga.xnet.xrfn.mid)={op_0216}
.nodeset v(xfe_a.xpga.xnet.xrfp.gate_a)={op_0217}
.nodeset v(xfe_b.xpga.xnet.xrfp.gate_a)={op_0217}
.nodeset v(xfe_c.xpga.xnet.xrfp.gate_a)={op_0217}
.nodeset v(xfe_a.xpga.xnet.xrfp.gate_b)={op_0218}
.nodeset v(xfe_b.xpga.xnet.xrfp.gate_b)={op_0218}
.nodeset v(xfe_c.xpga.xnet.xrfp.gate_b)={op_0218}
.nodeset v(xfe_a.xpga.xnet.xrfp.gate_mid)={op_0219}
.nodeset v(xfe_b.xpga.xnet.xrfp.gate_mid)={op_0219}
.nodeset v(xfe_c.xpga.xnet.xrfp.gate_mid)={op_0219}
.nodeset v(xfe_a.xpga.xnet.xrfp.inner_a)={op_0220}
.nodeset v(xfe_b.xpga.xnet.xrfp.inner_a)={op_0220}
.nodeset v(xfe_c.xpga.xnet.xrfp.inner_a)={op_0220}
.nodeset v(xfe_a.xpga.xnet.xrfp.inner_b)={op_0221}
.nodeset v(xfe_b.xpga.xnet.xrfp.inner_b)={op_0221}
.nodeset v(xfe_c.xpga.xnet.xrfp.inner_b)={op_0221}
.nodeset v(xfe_a.xpga.xnet.xrfp.mid)={op_0222}
.nodeset v(xfe_b.xpga.xnet.xrfp.mid)={op_0222}
.nodeset v(xfe_c.xpga.xnet.xrfp.mid)={op_0222}
.nodeset v(xfe_a.xpga.xota.d1n)={op_0223}
.nodeset v(xfe_b.xpga.xota.d1n)={op_0223}
.nodeset v(xfe_c.xpga.xota.d1n)={op_0223}
.nodeset v(xfe_a.xpga.xota.d1p)={op_0224}
.nodeset v(xfe_b.xpga.xota.d1p)={op_0224}
.nodeset v(xfe_c.xpga.xota.d1p)={op_0224}
.nodeset v(xfe_a.xpga.xota.tail)={op_0225}
.nodeset v(xfe_b.xpga.xota.tail)={op_0225}
.nodeset v(xfe_c.xpga.xota.tail)={op_0225}
.nodeset v(xfe_a.xpga.xota.tailc)={op_0226}
.nodeset v(xfe_b.xpga.xota.tailc)={op_0226}
.nodeset v(xfe_c.xpga.xota.tailc)={op_0226}
.nodeset v(xfe_a.xpor.det)={op_0227}
.nodeset v(xfe_b.xpor.det)={op_0227}
.nodeset v(xfe_c.xpor.det)={op_0227}
.nodeset v(xfe_a.xpor.mid)={op_0228}
.nodeset v(xfe_b.xpor.mid)={op_0228}
.nodeset v(xfe_c.xpor.mid)={op_0228}
.nodeset v(xfe_a.xpor.rst_b)={op_0229}
.nodeset v(xfe_b.xpor.rst_b)={op_0229}
.nodeset v(xfe_c.xpor.rst_b)={op_0229}
.nodeset v(xfe_a.xpor.timer)={op_0230}
.nodeset v(xfe_b.xpor.timer)={op_0230}
.nodeset v(xfe_c.xpor.timer)={op_0230}
