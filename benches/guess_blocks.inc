* ==============================================================================
* guess_blocks.inc  -  operating-point start, slow_cold : tt : fast_hot by vdd
* ==============================================================================
* Written by scripts/op_guess.py; edit that script, not this file.
.param op_0000={vdd < 1.14 ? 0.0000 : vdd < 1.26 ? 0.0000 : 0.0000}
.param op_0001={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0002={vdd < 1.14 ? 0.0000 : vdd < 1.26 ? 0.0000 : 0.0000}
.param op_0003={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0004={vdd < 1.14 ? 0.0000 : vdd < 1.26 ? 0.0000 : 0.0000}
.param op_0005={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0006={vdd < 1.14 ? 0.3928 : vdd < 1.26 ? 0.4424 : 0.4947}
.param op_0007={vdd < 1.14 ? 0.3928 : vdd < 1.26 ? 0.4424 : 0.4948}
.param op_0008={vdd < 1.14 ? 0.0000 : vdd < 1.26 ? -0.0000 : 0.0000}
.param op_0009={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0010={vdd < 1.14 ? 0.3024 : vdd < 1.26 ? 0.1948 : 0.0615}
.param op_0011={vdd < 1.14 ? 0.2899 : vdd < 1.26 ? 0.1790 : 0.0458}
.param op_0012={vdd < 1.14 ? 0.2722 : vdd < 1.26 ? 0.2152 : 0.1531}
.param op_0013={vdd < 1.14 ? 0.6511 : vdd < 1.26 ? 0.8227 : 1.0019}
.param op_0014={vdd < 1.14 ? 0.5400 : vdd < 1.26 ? 0.6000 : 0.6600}
.param op_0015={vdd < 1.14 ? 0.3942 : vdd < 1.26 ? 0.4452 : 0.4987}
.param op_0016={vdd < 1.14 ? 0.2508 : vdd < 1.26 ? 0.1922 : 0.1300}
.param op_0017={vdd < 1.14 ? 0.5803 : vdd < 1.26 ? 0.6676 : 0.7666}
.param op_0018={vdd < 1.14 ? 0.2511 : vdd < 1.26 ? 0.1927 : 0.1327}
.param op_0019={vdd < 1.14 ? 0.4656 : vdd < 1.26 ? 0.5468 : 0.6413}
.param op_0020={vdd < 1.14 ? 0.3976 : vdd < 1.26 ? 0.4517 : 0.5088}
.param op_0021={vdd < 1.14 ? 0.2894 : vdd < 1.26 ? 0.2441 : 0.1960}
.param op_0022={vdd < 1.14 ? 0.2765 : vdd < 1.26 ? 0.2117 : 0.1413}
.param op_0023={vdd < 1.14 ? 0.7588 : vdd < 1.26 ? 0.7517 : 0.7338}
.param op_0024={vdd < 1.14 ? 0.8525 : vdd < 1.26 ? 0.7407 : 0.6003}
.param op_0025={vdd < 1.14 ? 0.8116 : vdd < 1.26 ? 0.7451 : 0.6505}
.param op_0026={vdd < 1.14 ? 0.6659 : vdd < 1.26 ? 0.7689 : 0.8595}
.param op_0027={vdd < 1.14 ? 0.7041 : vdd < 1.26 ? 0.7614 : 0.8061}
.param op_0028={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0029={vdd < 1.14 ? 0.2713 : vdd < 1.26 ? 0.2134 : 0.1505}
.param op_0030={vdd < 1.14 ? 0.2178 : vdd < 1.26 ? 0.3646 : 0.5334}
.param op_0031={vdd < 1.14 ? 0.1025 : vdd < 1.26 ? 0.2431 : 0.4052}
.param op_0032={vdd < 1.14 ? 0.7599 : vdd < 1.26 ? 0.7535 : 0.7370}
.param op_0033={vdd < 1.14 ? 0.1760 : vdd < 1.26 ? 0.1307 : 0.0810}
.param op_0034={vdd < 1.14 ? 0.5396 : vdd < 1.26 ? 0.5979 : 0.6534}
.param op_0035={vdd < 1.14 ? 0.7896 : vdd < 1.26 ? 0.7891 : 0.7689}
.param op_0036={vdd < 1.14 ? 0.1767 : vdd < 1.26 ? 0.1313 : 0.0815}
.param op_0037={vdd < 1.14 ? 0.3956 : vdd < 1.26 ? 0.4447 : 0.4934}
.param op_0038={vdd < 1.14 ? 0.6450 : vdd < 1.26 ? 0.6355 : 0.6087}
.param op_0039={vdd < 1.14 ? 0.6536 : vdd < 1.26 ? 0.8234 : 1.0022}
.param op_0040={vdd < 1.14 ? 0.2725 : vdd < 1.26 ? 0.2154 : 0.1532}
.param op_0041={vdd < 1.14 ? 0.6528 : vdd < 1.26 ? 0.8255 : 1.0062}
.param op_0042={vdd < 1.14 ? 0.2162 : vdd < 1.26 ? 0.3645 : 0.5413}
.param op_0043={vdd < 1.14 ? 0.1012 : vdd < 1.26 ? 0.2436 : 0.4188}
.param op_0044={vdd < 1.14 ? 0.0556 : vdd < 1.26 ? 0.0655 : 0.0809}
.param op_0045={vdd < 1.14 ? 0.0477 : vdd < 1.26 ? 0.0562 : 0.0693}
.param op_0046={vdd < 1.14 ? 0.0397 : vdd < 1.26 ? 0.0468 : 0.0578}
.param op_0047={vdd < 1.14 ? 0.0318 : vdd < 1.26 ? 0.0374 : 0.0462}
.param op_0048={vdd < 1.14 ? 0.0238 : vdd < 1.26 ? 0.0281 : 0.0347}
.param op_0049={vdd < 1.14 ? 0.0159 : vdd < 1.26 ? 0.0187 : 0.0231}
.param op_0050={vdd < 1.14 ? 0.0079 : vdd < 1.26 ? 0.0094 : 0.0116}
.param op_0051={vdd < 1.14 ? 0.0635 : vdd < 1.26 ? 0.0749 : 0.0924}
.param op_0052={vdd < 1.14 ? 0.8935 : vdd < 1.26 ? 0.7364 : 0.5502}
.param op_0053={vdd < 1.14 ? 0.7706 : vdd < 1.26 ? 0.7495 : 0.7006}
.param op_0054={vdd < 1.14 ? 0.6277 : vdd < 1.26 ? 0.7764 : 0.9129}
.param op_0055={vdd < 1.14 ? 0.7423 : vdd < 1.26 ? 0.7539 : 0.7527}
.param op_0056={vdd < 1.14 ? 0.5488 : vdd < 1.26 ? 0.4298 : 0.2980}
.param op_0057={vdd < 1.14 ? 0.2523 : vdd < 1.26 ? 0.4745 : 0.7164}
.param op_0058={vdd < 1.14 ? 0.2461 : vdd < 1.26 ? 0.2460 : 0.2038}
.param op_0059={vdd < 1.14 ? 0.0000 : vdd < 1.26 ? 0.0001 : 0.0009}
.param op_0060={vdd < 1.14 ? 0.2455 : vdd < 1.26 ? 0.1969 : 0.1428}
.param op_0061={vdd < 1.14 ? 0.7212 : vdd < 1.26 ? 0.9276 : 1.1624}
.param op_0062={vdd < 1.14 ? 0.7678 : vdd < 1.26 ? 0.8523 : 0.9402}
.param op_0063={vdd < 1.14 ? 0.4079 : vdd < 1.26 ? 0.4523 : 0.5002}
.param op_0064={vdd < 1.14 ? 0.2990 : vdd < 1.26 ? 0.2565 : 0.2102}
.param op_0065={vdd < 1.14 ? 0.3947 : vdd < 1.26 ? 0.4458 : 0.4992}
.param op_0066={vdd < 1.14 ? -0.0000 : vdd < 1.26 ? 0.0000 : 0.0000}
.param op_0067={vdd < 1.14 ? -0.0000 : vdd < 1.26 ? 0.0000 : 0.0000}
.param op_0068={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0069={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0070={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0071={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0072={vdd < 1.14 ? 0.0412 : vdd < 1.26 ? 0.0486 : 0.0551}
.param op_0073={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0074={vdd < 1.14 ? 0.0415 : vdd < 1.26 ? 0.0492 : 0.0557}
.param op_0075={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0076={vdd < 1.14 ? -0.0000 : vdd < 1.26 ? 0.0000 : 0.0000}
.param op_0077={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0078={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0079={vdd < 1.14 ? -0.0000 : vdd < 1.26 ? 0.0000 : 0.0000}
.param op_0080={vdd < 1.14 ? -0.0000 : vdd < 1.26 ? 0.0000 : 0.0000}
.param op_0081={vdd < 1.14 ? -0.0000 : vdd < 1.26 ? 0.0000 : 0.0000}
.param op_0082={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0083={vdd < 1.14 ? 0.1757 : vdd < 1.26 ? 0.1903 : 0.2100}
.param op_0084={vdd < 1.14 ? -0.0000 : vdd < 1.26 ? 0.0000 : 0.0000}
.param op_0085={vdd < 1.14 ? -0.0000 : vdd < 1.26 ? 0.0000 : 0.0000}
.param op_0086={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0087={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0088={vdd < 1.14 ? -0.0000 : vdd < 1.26 ? 0.0000 : 0.0000}
.param op_0089={vdd < 1.14 ? 0.0402 : vdd < 1.26 ? 0.0463 : 0.0526}
.param op_0090={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0091={vdd < 1.14 ? -0.0000 : vdd < 1.26 ? 0.0000 : 0.0000}
.param op_0092={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0093={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0094={vdd < 1.14 ? -0.0000 : vdd < 1.26 ? 0.0000 : 0.0000}
.param op_0095={vdd < 1.14 ? -0.0000 : vdd < 1.26 ? 0.0000 : 0.0000}
.param op_0096={vdd < 1.14 ? -0.0000 : vdd < 1.26 ? 0.0000 : 0.0000}
.param op_0097={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0098={vdd < 1.14 ? 0.1757 : vdd < 1.26 ? 0.1903 : 0.2100}
.param op_0099={vdd < 1.14 ? -0.0000 : vdd < 1.26 ? 0.0000 : 0.0000}
.param op_0100={vdd < 1.14 ? -0.0000 : vdd < 1.26 ? 0.0000 : 0.0000}
.param op_0101={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0102={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0103={vdd < 1.14 ? -0.0000 : vdd < 1.26 ? 0.0000 : 0.0000}
.param op_0104={vdd < 1.14 ? 0.0402 : vdd < 1.26 ? 0.0463 : 0.0526}
.param op_0105={vdd < 1.14 ? -0.0001 : vdd < 1.26 ? 0.0001 : 0.0000}
.param op_0106={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0107={vdd < 1.14 ? -0.0000 : vdd < 1.26 ? 0.0000 : 0.0000}
.param op_0108={vdd < 1.14 ? 1.0800 : vdd < 1.26 ? 1.2000 : 1.3200}
.param op_0109={vdd < 1.14 ? 0.3051 : vdd < 1.26 ? 0.2726 : 0.2441}
.param op_0110={vdd < 1.14 ? 0.3439 : vdd < 1.26 ? 0.4269 : 0.3945}
.param op_0111={vdd < 1.14 ? 0.3439 : vdd < 1.26 ? 0.4269 : 0.3945}
.param op_0112={vdd < 1.14 ? 0.3953 : vdd < 1.26 ? 0.4404 : 0.5208}
.param op_0113={vdd < 1.14 ? 0.3953 : vdd < 1.26 ? 0.4404 : 0.5208}
.param op_0114={vdd < 1.14 ? 0.6407 : vdd < 1.26 ? 0.8002 : 0.9928}
.param op_0115={vdd < 1.14 ? 0.2723 : vdd < 1.26 ? 0.2194 : 0.1414}
.param op_0116={vdd < 1.14 ? 0.7379 : vdd < 1.26 ? 0.7243 : 0.7138}
.param op_0117={vdd < 1.14 ? 0.7379 : vdd < 1.26 ? 0.7243 : 0.7138}
.param op_0118={vdd < 1.14 ? 0.3076 : vdd < 1.26 ? 0.2777 : 0.2521}
.param op_0119={vdd < 1.14 ? 0.8035 : vdd < 1.26 ? 0.8129 : 0.8144}
.param op_0120={vdd < 1.14 ? 0.8035 : vdd < 1.26 ? 0.8129 : 0.8144}
.param op_0121={vdd < 1.14 ? 0.0621 : vdd < 1.26 ? 0.2266 : 0.3134}
.param op_0122={vdd < 1.14 ? 0.1009 : vdd < 1.26 ? 0.2401 : 0.4013}
.param op_0123={vdd < 1.14 ? 0.0821 : vdd < 1.26 ? 0.2331 : 0.3630}
.param op_0124={vdd < 1.14 ? 0.3548 : vdd < 1.26 ? 0.4304 : 0.4133}
.param op_0125={vdd < 1.14 ? 0.3795 : vdd < 1.26 ? 0.4381 : 0.4671}
.param op_0126={vdd < 1.14 ? 0.3700 : vdd < 1.26 ? 0.4343 : 0.4511}
.param op_0127={vdd < 1.14 ? 0.0621 : vdd < 1.26 ? 0.2266 : 0.3134}
.param op_0128={vdd < 1.14 ? 0.1009 : vdd < 1.26 ? 0.2402 : 0.4013}
.param op_0129={vdd < 1.14 ? 0.0821 : vdd < 1.26 ? 0.2331 : 0.3630}
.param op_0130={vdd < 1.14 ? 0.3548 : vdd < 1.26 ? 0.4304 : 0.4133}
.param op_0131={vdd < 1.14 ? 0.3795 : vdd < 1.26 ? 0.4381 : 0.4670}
.param op_0132={vdd < 1.14 ? 0.3700 : vdd < 1.26 ? 0.4344 : 0.4511}
.param op_0133={vdd < 1.14 ? 0.7485 : vdd < 1.26 ? 0.7828 : 0.6702}
.param op_0134={vdd < 1.14 ? 0.1145 : vdd < 1.26 ? 0.2332 : 0.2611}
.param op_0135={vdd < 1.14 ? 0.7517 : vdd < 1.26 ? 0.7840 : 0.6898}
.param op_0136={vdd < 1.14 ? 0.0000 : vdd < 1.26 ? 0.0000 : 0.0001}
.param op_0137={vdd < 1.14 ? 0.7775 : vdd < 1.26 ? 0.7670 : 0.7811}
.param op_0138={vdd < 1.14 ? 0.3953 : vdd < 1.26 ? 0.4404 : 0.5208}
.param op_0139={vdd < 1.14 ? 0.3953 : vdd < 1.26 ? 0.4404 : 0.5208}
.param op_0140={vdd < 1.14 ? 0.0643 : vdd < 1.26 ? 0.0267 : 0.0006}
.param op_0141={vdd < 1.14 ? 0.1292 : vdd < 1.26 ? 0.0551 : 0.0151}
.param op_0142={vdd < 1.14 ? 0.8535 : vdd < 1.26 ? 1.0451 : 1.2103}
.param op_0143={vdd < 1.14 ? 0.7699 : vdd < 1.26 ? 0.8003 : 0.7434}
.param op_0144={vdd < 1.14 ? 0.2709 : vdd < 1.26 ? 0.2149 : 0.1550}
.param op_0145={vdd < 1.14 ? 0.5375 : vdd < 1.26 ? 0.5914 : 0.6818}
.param op_0146={vdd < 1.14 ? 0.5375 : vdd < 1.26 ? 0.5914 : 0.6818}
.param op_0147={vdd < 1.14 ? 0.6541 : vdd < 1.26 ? 0.8156 : 0.9851}
.param op_0148={vdd < 1.14 ? 0.6549 : vdd < 1.26 ? 0.8262 : 1.0038}
.param op_0149={vdd < 1.14 ? 0.2234 : vdd < 1.26 ? 0.3122 : 0.4013}
.param op_0150={vdd < 1.14 ? 0.2234 : vdd < 1.26 ? 0.3122 : 0.4013}
.param op_0151={vdd < 1.14 ? 0.3942 : vdd < 1.26 ? 0.4452 : 0.4987}
.param op_0152={vdd < 1.14 ? 0.3942 : vdd < 1.26 ? 0.4452 : 0.4987}
.param op_0153={vdd < 1.14 ? 0.3942 : vdd < 1.26 ? 0.4452 : 0.4987}
.param op_0154={vdd < 1.14 ? 0.3942 : vdd < 1.26 ? 0.4452 : 0.4987}
.param op_0155={vdd < 1.14 ? 0.3942 : vdd < 1.26 ? 0.4452 : 0.4987}
.param op_0156={vdd < 1.14 ? 0.3942 : vdd < 1.26 ? 0.4452 : 0.4987}
.param op_0157={vdd < 1.14 ? 0.3942 : vdd < 1.26 ? 0.4452 : 0.4987}
.param op_0158={vdd < 1.14 ? 0.3942 : vdd < 1.26 ? 0.4452 : 0.4987}
.param op_0159={vdd < 1.14 ? 0.3942 : vdd < 1.26 ? 0.4452 : 0.4987}
.param op_0160={vdd < 1.14 ? 0.3942 : vdd < 1.26 ? 0.4452 : 0.4987}
.param op_0161={vdd < 1.14 ? 0.3942 : vdd < 1.26 ? 0.4452 : 0.4987}
.param op_0162={vdd < 1.14 ? 0.3942 : vdd < 1.26 ? 0.4452 : 0.4987}
.param op_0163={vdd < 1.14 ? 0.3942 : vdd < 1.26 ? 0.4452 : 0.4987}
.param op_0164={vdd < 1.14 ? 0.3942 : vdd < 1.26 ? 0.4452 : 0.4987}
.param op_0165={vdd < 1.14 ? 0.2157 : vdd < 1.26 ? 0.3571 : 0.5527}
.param op_0166={vdd < 1.14 ? 0.2171 : vdd < 1.26 ? 0.3547 : 0.5153}
.param op_0167={vdd < 1.14 ? 0.2161 : vdd < 1.26 ? 0.3556 : 0.5345}
.param op_0168={vdd < 1.14 ? 0.5378 : vdd < 1.26 ? 0.5906 : 0.6702}
.param op_0169={vdd < 1.14 ? 0.5386 : vdd < 1.26 ? 0.5892 : 0.6489}
.param op_0170={vdd < 1.14 ? 0.5380 : vdd < 1.26 ? 0.5898 : 0.6613}
.param op_0171={vdd < 1.14 ? 0.2157 : vdd < 1.26 ? 0.3571 : 0.5527}
.param op_0172={vdd < 1.14 ? 0.2171 : vdd < 1.26 ? 0.3547 : 0.5153}
.param op_0173={vdd < 1.14 ? 0.2161 : vdd < 1.26 ? 0.3556 : 0.5345}
.param op_0174={vdd < 1.14 ? 0.5378 : vdd < 1.26 ? 0.5906 : 0.6702}
.param op_0175={vdd < 1.14 ? 0.5386 : vdd < 1.26 ? 0.5892 : 0.6489}
.param op_0176={vdd < 1.14 ? 0.5381 : vdd < 1.26 ? 0.5898 : 0.6613}
.param op_0177={vdd < 1.14 ? 0.7145 : vdd < 1.26 ? 0.8898 : 1.0758}
.param op_0178={vdd < 1.14 ? 0.7145 : vdd < 1.26 ? 0.8898 : 1.0758}
.param op_0179={vdd < 1.14 ? 0.3733 : vdd < 1.26 ? 0.4857 : 0.6413}
.param op_0180={vdd < 1.14 ? 0.0451 : vdd < 1.26 ? 0.0520 : 0.0627}
.nodeset v(en1)={op_0000}
.nodeset v(en1_b)={op_0001}
.nodeset v(en2)={op_0002}
.nodeset v(en2_b)={op_0003}
.nodeset v(en3)={op_0004}
.nodeset v(en3_b)={op_0005}
.nodeset v(lna_n)={op_0006}
.nodeset v(lna_p)={op_0007}
.nodeset v(settle_i)={op_0008}
.nodeset v(settle_i_b)={op_0009}
.nodeset v(vb_prg)={op_0010}
.nodeset v(vb_prl)={op_0011}
.nodeset v(vbn)={op_0012}
.nodeset v(vbp)={op_0013}
.nodeset v(vcm)={op_0014}
.nodeset v(vg_ref)={op_0015}
.nodeset v(xbias.agd)={op_0016}
.nodeset v(xbias.agt)={op_0017}
.nodeset v(xbias.ald)={op_0018}
.nodeset v(xbias.alt)={op_0019}
.nodeset v(xbias.avg)={op_0020}
.nodeset v(xbias.avgc)={op_0021}
.nodeset v(xbias.cdiode)={op_0022}
.nodeset v(xbias.ctail)={op_0023}
.nodeset v(xbias.dega1)={op_0024}
.nodeset v(xbias.dega2)={op_0025}
.nodeset v(xbias.degb1)={op_0026}
.nodeset v(xbias.degb2)={op_0027}
.nodeset v(xbias.fboost)={op_0028}
.nodeset v(xbias.fdiode)={op_0029}
.nodeset v(xbias.fgs)={op_0030}
.nodeset v(xbias.fls)={op_0031}
.nodeset v(xbias.ftail)={op_0032}
.nodeset v(xbias.gdiode)={op_0033}
.nodeset v(xbias.gsrc)={op_0034}
.nodeset v(xbias.gtail)={op_0035}
.nodeset v(xbias.ldiode)={op_0036}
.nodeset v(xbias.lsrc)={op_0037}
.nodeset v(xbias.ltail)={op_0038}
.nodeset v(xbias.midb)={op_0039}
.nodeset v(xbias.ncore)={op_0040}
.nodeset v(xbias.pcore)={op_0041}
.nodeset v(xbias.prg)={op_0042}
.nodeset v(xbias.prl)={op_0043}
.nodeset v(xbias.r1)={op_0044}
.nodeset v(xbias.r2)={op_0045}
.nodeset v(xbias.r3)={op_0046}
.nodeset v(xbias.r4)={op_0047}
.nodeset v(xbias.r5)={op_0048}
.nodeset v(xbias.r6)={op_0049}
.nodeset v(xbias.r7)={op_0050}
.nodeset v(xbias.rtop)={op_0051}
.nodeset v(xbias.srcaa)={op_0052}
.nodeset v(xbias.srcax)={op_0053}
.nodeset v(xbias.srcbb)={op_0054}
.nodeset v(xbias.srcbx)={op_0055}
.nodeset v(xbias.stacka)={op_0056}
.nodeset v(xbias.stackb)={op_0057}
.nodeset v(xbias.stackbc)={op_0058}
.nodeset v(xbias.start)={op_0059}
.nodeset v(xbias.sumin)={op_0060}
.nodeset v(xbias.trickle)={op_0061}
.nodeset v(xbias.up1)={op_0062}
.nodeset v(xbias.up2)={op_0063}
.nodeset v(xbias.vbpc)={op_0064}
.nodeset v(xbias.vgcopy)={op_0065}
.nodeset v(xctrl.q0)={op_0066}
.nodeset v(xctrl.q1)={op_0067}
.nodeset v(xctrl.xen1.net2)={op_0068}
.nodeset v(xctrl.xen1.net3)={op_0069}
.nodeset v(xctrl.xen1_b.net1)={op_0070}
.nodeset v(xctrl.xen2.net1)={op_0071}
.nodeset v(xctrl.xen3.net2)={op_0072}
.nodeset v(xctrl.xen3.net4)={op_0073}
.nodeset v(xctrl.xen3_b.net1)={op_0074}
.nodeset v(xctrl.xq0.clkneg)={op_0075}
.nodeset v(xctrl.xq0.clkpos)={op_0076}
.nodeset v(xctrl.xq0.db)={op_0077}
.nodeset v(xctrl.xq0.net1)={op_0078}
.nodeset v(xctrl.xq0.net10)={op_0079}
.nodeset v(xctrl.xq0.net11)={op_0080}
.nodeset v(xctrl.xq0.net12)={op_0081}
.nodeset v(xctrl.xq0.net2)={op_0082}
.nodeset v(xctrl.xq0.net3)={op_0083}
.nodeset v(xctrl.xq0.net4)={op_0084}
.nodeset v(xctrl.xq0.net5)={op_0085}
.nodeset v(xctrl.xq0.net6)={op_0086}
.nodeset v(xctrl.xq0.net7)={op_0087}
.nodeset v(xctrl.xq0.net8)={op_0088}
.nodeset v(xctrl.xq0.net9)={op_0089}
.nodeset v(xctrl.xq1.clkneg)={op_0090}
.nodeset v(xctrl.xq1.clkpos)={op_0091}
.nodeset v(xctrl.xq1.db)={op_0092}
.nodeset v(xctrl.xq1.net1)={op_0093}
.nodeset v(xctrl.xq1.net10)={op_0094}
.nodeset v(xctrl.xq1.net11)={op_0095}
.nodeset v(xctrl.xq1.net12)={op_0096}
.nodeset v(xctrl.xq1.net2)={op_0097}
.nodeset v(xctrl.xq1.net3)={op_0098}
.nodeset v(xctrl.xq1.net4)={op_0099}
.nodeset v(xctrl.xq1.net5)={op_0100}
.nodeset v(xctrl.xq1.net6)={op_0101}
.nodeset v(xctrl.xq1.net7)={op_0102}
.nodeset v(xctrl.xq1.net8)={op_0103}
.nodeset v(xctrl.xq1.net9)={op_0104}
.nodeset v(xctrl.xsettle.net1)={op_0105}
.nodeset v(xctrl.xsettle.net2)={op_0106}
.nodeset v(xctrl.xsettle_b.b)={op_0107}
.nodeset v(xctrl.xsettle_b.net1)={op_0108}
.nodeset v(xlna.cmo)={op_0109}
.nodeset v(xlna.gate_n)={op_0110}
.nodeset v(xlna.gate_p)={op_0111}
.nodeset v(xlna.s1n)={op_0112}
.nodeset v(xlna.s1p)={op_0113}
.nodeset v(xlna.tail_ctl)={op_0114}
.nodeset v(xlna.xcm1.dsen)={op_0115}
.nodeset v(xlna.xcm1.ta)={op_0116}
.nodeset v(xlna.xcm1.tb)={op_0117}
.nodeset v(xlna.xcmfb.sense)={op_0118}
.nodeset v(xlna.xcmfb.ta)={op_0119}
.nodeset v(xlna.xcmfb.tb)={op_0120}
.nodeset v(xlna.xnet.xrn.gate_a)={op_0121}
.nodeset v(xlna.xnet.xrn.gate_b)={op_0122}
.nodeset v(xlna.xnet.xrn.gate_mid)={op_0123}
.nodeset v(xlna.xnet.xrn.inner_a)={op_0124}
.nodeset v(xlna.xnet.xrn.inner_b)={op_0125}
.nodeset v(xlna.xnet.xrn.mid)={op_0126}
.nodeset v(xlna.xnet.xrp.gate_a)={op_0127}
.nodeset v(xlna.xnet.xrp.gate_b)={op_0128}
.nodeset v(xlna.xnet.xrp.gate_mid)={op_0129}
.nodeset v(xlna.xnet.xrp.inner_a)={op_0130}
.nodeset v(xlna.xnet.xrp.inner_b)={op_0131}
.nodeset v(xlna.xnet.xrp.mid)={op_0132}
.nodeset v(xlna.xota.alarm)={op_0133}
.nodeset v(xlna.xota.ns)={op_0134}
.nodeset v(xlna.xota.ps)={op_0135}
.nodeset v(xlna.xota.rescue)={op_0136}
.nodeset v(xlna.xota.t2)={op_0137}
.nodeset v(xlna.xota.zn)={op_0138}
.nodeset v(xlna.xota.zp)={op_0139}
.nodeset v(xlna.xservo.dref)={op_0140}
.nodeset v(xlna.xservo.dsen)={op_0141}
.nodeset v(xlna.xservo.dsrc)={op_0142}
.nodeset v(xlna.xservo.ts)={op_0143}
.nodeset v(xpga.cmc)={op_0144}
.nodeset v(xpga.sum_n)={op_0145}
.nodeset v(xpga.sum_p)={op_0146}
.nodeset v(xpga.xcmfb.ref)={op_0147}
.nodeset v(xpga.xcmfb.sense)={op_0148}
.nodeset v(xpga.xcmfb.tail1)={op_0149}
.nodeset v(xpga.xcmfb.tail2)={op_0150}
.nodeset v(xpga.xnet.p1n)={op_0151}
.nodeset v(xpga.xnet.p1p)={op_0152}
.nodeset v(xpga.xnet.p2an)={op_0153}
.nodeset v(xpga.xnet.p2ap)={op_0154}
.nodeset v(xpga.xnet.p2bn)={op_0155}
.nodeset v(xpga.xnet.p2bp)={op_0156}
.nodeset v(xpga.xnet.p3an)={op_0157}
.nodeset v(xpga.xnet.p3ap)={op_0158}
.nodeset v(xpga.xnet.p3bn)={op_0159}
.nodeset v(xpga.xnet.p3bp)={op_0160}
.nodeset v(xpga.xnet.p3cn)={op_0161}
.nodeset v(xpga.xnet.p3cp)={op_0162}
.nodeset v(xpga.xnet.p3dn)={op_0163}
.nodeset v(xpga.xnet.p3dp)={op_0164}
.nodeset v(xpga.xnet.xrfn.gate_a)={op_0165}
.nodeset v(xpga.xnet.xrfn.gate_b)={op_0166}
.nodeset v(xpga.xnet.xrfn.gate_mid)={op_0167}
.nodeset v(xpga.xnet.xrfn.inner_a)={op_0168}
.nodeset v(xpga.xnet.xrfn.inner_b)={op_0169}
.nodeset v(xpga.xnet.xrfn.mid)={op_0170}
.nodeset v(xpga.xnet.xrfp.gate_a)={op_0171}
.nodeset v(xpga.xnet.xrfp.gate_b)={op_0172}
.nodeset v(xpga.xnet.xrfp.gate_mid)={op_0173}
.nodeset v(xpga.xnet.xrfp.inner_a)={op_0174}
.nodeset v(xpga.xnet.xrfp.inner_b)={op_0175}
.nodeset v(xpga.xnet.xrfp.mid)={op_0176}
.nodeset v(xpga.xota.d1n)={op_0177}
.nodeset v(xpga.xota.d1p)={op_0178}
.nodeset v(xpga.xota.tail)={op_0179}
.nodeset v(xpga.xota.tailc)={op_0180}
